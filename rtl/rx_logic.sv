// Receiver logic behind the demux: gearbox, pattern checks, training, clock recovery and registers.
// The 8-bit word and its 4 edge samples are captured on the falling edge of ck2, which the slice
// drives with its demux clock inverted and one 8 GHz period late, so the capture comes 2 UI after
// the demux launches the word. Four words are packed into a 32-bit word and a 16-bit edge word for
// the 500 MHz domain. The word clock is ck2 divided by four, and it rises two ck2 periods after the
// packed word settles.
module rx_logic #(
  // New codes reach the first clean word four words after the sequencer moves, and the PRBS31
  // check also looks 31 bits into the word before, so counting starts at the fifth word
  parameter int SETTLE_WORDS = 5,
  parameter int CAL_DECISIONS = 128,
  parameter int WAIT_CODE = 8,
  parameter int WAIT_WORDS = 16,
  parameter int WAIT_TIMEOUT_WORDS = 2560,
  parameter int COARSE_WORDS = 8,
  parameter int LOCK_WORDS = 16,
  parameter int LOCK_TIMEOUT_WORDS = 512,
  parameter int FINE_WORDS = 12,
  parameter int MIN_CONDITIONED = 48,
  parameter int MIN_RUN = 17,
  parameter int COARSE_PAST = 4,
  parameter int CDR_ACQUIRE_GAIN = 4,
  parameter int CDR_TRACK_GAIN = 1,
  parameter int CDR_LOCK_WINDOW = 128,
  parameter int CDR_LOCK_BOUND = 12,
  parameter int CDR_LOCK_MIN_VOTES = 64,
  parameter int CDR_TIMEOUT_WORDS = 2560
) (
  input  logic        ck2,
  input  logic        rst_n,
  input  logic [7:0]  d,
  input  logic [3:0]  e,

  output logic [6:0]  code_pe,
  output logic [6:0]  code_me,
  output logic [6:0]  code_po,
  output logic [6:0]  code_mo,
  output logic [6:0]  code_ed,
  output logic        cal_short,

  output logic [1:0]  pi_data_select,
  output logic [15:0] pi_data_thermometer,
  output logic [1:0]  pi_edge_select,
  output logic [15:0] pi_edge_thermometer,

  // Decoded lines of the analog leaves
  output logic [6:0]  dac_pe_p,
  output logic [5:0]  dac_pe_n,
  output logic [6:0]  dac_me_p,
  output logic [5:0]  dac_me_n,
  output logic [6:0]  dac_po_p,
  output logic [5:0]  dac_po_n,
  output logic [6:0]  dac_mo_p,
  output logic [5:0]  dac_mo_n,
  output logic [6:0]  dac_ed_p,
  output logic [5:0]  dac_ed_n,
  output logic [1:0]  pi_data_select_b,
  output logic [15:0] pi_data_thermometer_b,
  output logic [1:0]  pi_edge_select_b,
  output logic [15:0] pi_edge_thermometer_b,

  output logic        ck_word,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,

  output logic        done,
  output logic        calibrated,
  output logic        cal_fail,
  output logic        wait_timeout,
  output logic        h1_fail,
  output logic        lock_timeout,
  output logic        cdr_locked,
  output logic        cdr_timeout
);

  // ck2 domain reset, released on a falling edge
  logic [1:0] ck2_reset_sync;
  logic ck2_reset_n;

  always_ff @(negedge ck2 or negedge rst_n) begin
    if (!rst_n) ck2_reset_sync <= '0;
    else ck2_reset_sync <= {ck2_reset_sync[0], 1'b1};
  end

  assign ck2_reset_n = ck2_reset_sync[1];

  // Gearbox
  logic [1:0]  slot;
  logic [23:0] packing;
  logic [31:0] packed_word;
  logic [11:0] edge_packing;
  logic [15:0] packed_edges;

  // The word clock has a register of its own, which drives nothing but its own toggle, clock pins
  // and the port, because slot[1] also feeds the gearbox's logic. It holds the same value as
  // slot[1] but toggles on itself, so that synthesis does not merge the two registers.
  logic word_clock;

  always_ff @(negedge ck2 or negedge ck2_reset_n) begin
    if (!ck2_reset_n) begin
      slot <= '0;
      word_clock <= 1'b0;
      packing <= '0;
      packed_word <= '0;
      edge_packing <= '0;
      packed_edges <= '0;
    end else begin
      slot <= slot + 2'd1;
      word_clock <= word_clock ^ slot[0];
      case (slot)
        2'd0: begin
          packing[7:0] <= d;
          edge_packing[3:0] <= e;
        end
        2'd1: begin
          packing[15:8] <= d;
          edge_packing[7:4] <= e;
        end
        2'd2: begin
          packing[23:16] <= d;
          edge_packing[11:8] <= e;
        end
        default: begin
          packed_word <= {d, packing};
          packed_edges <= {e, edge_packing};
        end
      endcase
    end
  end

  // The word clock is held low in reset by a gate behind its register. The gate is also where
  // the flow creates the generated clock, since the tree builder fails on one created on a
  // register's own output.
  assign ck_word = word_clock & ck2_reset_n;

  // Word domain reset
  logic [1:0] word_reset_sync;
  logic reset_n;

  always_ff @(posedge ck_word or negedge rst_n) begin
    if (!rst_n) word_reset_sync <= '0;
    else word_reset_sync <= {word_reset_sync[0], 1'b1};
  end

  assign reset_n = word_reset_sync[1];

  // Edge bit k of a word lies between its data bits 2k and 2k + 1
  logic [31:0] rx_word;
  logic [15:0] rx_edges;

  always_ff @(posedge ck_word or negedge reset_n) begin
    if (!reset_n) begin
      rx_word <= '0;
      rx_edges <= '0;
    end else begin
      rx_word <= packed_word;
      rx_edges <= packed_edges;
    end
  end

  // Checker
  logic        prbs31;
  logic        invert;
  logic        seed;
  logic        count_enable;
  logic        clear_counters;
  logic        clear;
  logic [4:0]  ones_even;
  logic [4:0]  ones_odd;
  logic [4:0]  ones_edge;
  logic [5:0]  sync_errors;
  logic        flat;
  logic        reference_zero;
  logic [19:0] class_errors;
  logic [19:0] class_bits;
  logic [31:0] sync_count;
  logic [127:0] class_count;
  logic [31:0] word_count;
  logic [31:0] reference_sliced;
  logic        word_clean;

  rx_checker check (
    .clk(ck_word),
    .reset_n,
    .rx_word,
    .rx_edges,
    .prbs31,
    .invert,
    .seed,
    .count_enable,
    .clear(clear || clear_counters),
    .ones_even,
    .ones_odd,
    .ones_edge,
    .sync_errors,
    .flat,
    .reference_zero,
    .class_errors,
    .class_bits,
    .reference_sliced,
    .clean(word_clean),
    .sync_count,
    .class_count,
    .word_count
  );

  // Training
  logic        start;
  logic        skip_calibration;
  logic        trim_write;
  logic        edge_trim_write;
  logic        h1_write;
  logic [27:0] codes;
  logic [6:0]  training_code_ed;
  logic [27:0] next_codes;
  logic [6:0]  next_code_ed;
  logic        training_cal_short;
  logic        cdr_run;
  logic        cdr_restart;
  logic        cdr_acquire;
  logic        search_open;
  logic        search_votes;
  logic        reference_votes;
  logic [27:0] trims;
  logic [6:0]  trim_ed;
  logic [31:0] h1_codes;
  logic [5:0]  coarse_code;
  logic [31:0] run_lengths;
  logic [3:0]  state_code;
  logic        training_done;
  logic        locked;
  logic        state_timeout;
  logic        coarse_fail;
  logic [4:0]  slicer_cal_fail;
  logic [3:0]  slicer_h1_fail;

  rx_train #(
    .SETTLE_WORDS(SETTLE_WORDS),
    .CAL_DECISIONS(CAL_DECISIONS),
    .WAIT_CODE(WAIT_CODE),
    .WAIT_WORDS(WAIT_WORDS),
    .WAIT_TIMEOUT_WORDS(WAIT_TIMEOUT_WORDS),
    .COARSE_WORDS(COARSE_WORDS),
    .LOCK_WORDS(LOCK_WORDS),
    .LOCK_TIMEOUT_WORDS(LOCK_TIMEOUT_WORDS),
    .FINE_WORDS(FINE_WORDS),
    .MIN_CONDITIONED(MIN_CONDITIONED),
    .MIN_RUN(MIN_RUN),
    .COARSE_PAST(COARSE_PAST),
    .CDR_LOCK_TIMEOUT_WORDS(2 * CDR_TIMEOUT_WORDS)
  ) train (
    .clk(ck_word),
    .reset_n,
    .start,
    .skip_calibration,
    .trim_write,
    .trim_data({reg_write_data[30:24], reg_write_data[22:16], reg_write_data[14:8],
                reg_write_data[6:0]}),
    .edge_trim_write,
    .edge_trim_data(reg_write_data[22:16]),
    .h1_write,
    .h1_data(reg_write_data),
    .ones_even,
    .ones_odd,
    .ones_edge,
    .sync_errors,
    .flat,
    .reference_zero,
    .class_errors,
    .class_bits,
    .cdr_locked,
    .cdr_timeout,
    .seed,
    .count_enable,
    .clear_counters,
    .codes,
    .code_ed(training_code_ed),
    .next_codes,
    .next_code_ed,
    .cal_short(training_cal_short),
    .cdr_run,
    .cdr_restart,
    .cdr_acquire,
    .search_open,
    .search_votes,
    .reference_votes,
    .trims,
    .trim_ed,
    .h1_codes,
    .coarse_code,
    .run_lengths,
    .state_code,
    .done(training_done),
    .calibrated,
    .wait_timeout,
    .locked,
    .lock_timeout,
    .state_timeout,
    .coarse_fail,
    .cal_fail(slicer_cal_fail),
    .h1_fail(slicer_h1_fail)
  );

  // Clock recovery. During the fine sweep and its pick the phase detector takes its data bits
  // from the locked reference, and otherwise from the received words. Before the reference
  // locks, the h1 search lets only clean words inside its first coarse run vote. Outside the h1
  // search the votes come from the packed word, a word earlier.
  logic        cdr_freeze;
  logic        cdr_override;
  logic [5:0]  cdr_override_code;
  logic signed [3:0] data_code_offset;
  logic [5:0]  cdr_code;
  logic [5:0]  data_code;
  logic signed [11:0] cdr_frequency;

  rx_cdr #(
    .FRACTION_BITS(10),
    .FREQUENCY_BITS(12),
    .ACQUIRE_GAIN(CDR_ACQUIRE_GAIN),
    .TRACK_GAIN(CDR_TRACK_GAIN),
    .LOCK_WINDOW(CDR_LOCK_WINDOW),
    .LOCK_BOUND(CDR_LOCK_BOUND),
    .LOCK_MIN_VOTES(CDR_LOCK_MIN_VOTES),
    .TIMEOUT_WORDS(CDR_TIMEOUT_WORDS)
  ) cdr (
    .clk(ck_word),
    .reset_n,
    .data(reference_votes ? reference_sliced : rx_word),
    .edges(rx_edges),
    .next_data(packed_word),
    .next_edges(packed_edges),
    .next_votes(!search_open && !reference_votes),
    .run(cdr_run),
    .acquire(cdr_acquire),
    .ignore(search_open && !(search_votes && word_clean)),
    .restart(start || cdr_restart),
    .freeze(cdr_freeze),
    .override(cdr_override),
    .override_code(cdr_override_code),
    .offset(data_code_offset),
    .code(cdr_code),
    .data_code,
    .data_select(pi_data_select),
    .data_thermometer(pi_data_thermometer),
    .edge_select(pi_edge_select),
    .edge_thermometer(pi_edge_thermometer),
    .frequency(cdr_frequency),
    .locked(cdr_locked),
    .timeout(cdr_timeout)
  );

  // Registers
  logic        code_override;
  logic        cal_short_force;
  logic [27:0] override_codes;
  logic [27:0] driven_codes;

  rx_regs regs (
    .clk(ck_word),
    .reset_n,
    .write(reg_write),
    .address(reg_address),
    .write_data(reg_write_data),
    .read_data(reg_read_data),
    .start,
    .prbs31,
    .invert,
    .skip_calibration,
    .code_override,
    .cal_short_force,
    .clear,
    .trim_write,
    .h1_write,
    .edge_trim_write,
    .override_codes,
    .cdr_freeze,
    .cdr_override,
    .cdr_override_code,
    .data_code_offset,
    .state_code,
    .done(training_done),
    .calibrated,
    .wait_timeout,
    .locked,
    .lock_timeout,
    .state_timeout,
    .coarse_fail,
    .cal_fail(slicer_cal_fail),
    .h1_fail(slicer_h1_fail),
    .trims,
    .trim_ed,
    .h1_codes,
    .codes(driven_codes),
    .coarse_code,
    .run_lengths,
    .sync_count,
    .class_count,
    .word_count,
    .cdr_code,
    .data_code,
    .cdr_frequency,
    .cdr_locked,
    .cdr_timeout
  );

  // Outputs
  assign driven_codes = code_override ? override_codes : codes;
  assign {code_mo, code_po, code_me, code_pe} = driven_codes;
  assign code_ed = training_code_ed;
  assign cal_fail = |slicer_cal_fail;
  assign h1_fail = |slicer_h1_fail;

  // Control decode. Each DAC code becomes sign and magnitude, and the magnitude enables the
  // binary-weighted units of one side only: dacn for a positive code and dacp for a negative one,
  // p6 alone for -64. The lines are registered from the next codes, so they change on the same
  // word clock edge as code_*. An override from the registers reaches them one word later, which
  // only the host sees.
  function automatic logic [12:0] dac_lines(input logic [6:0] code);
    logic [6:0] magnitude;
    magnitude = code[6] ? 7'(-code) : code;
    return code[6] ? {6'd0, magnitude} : {magnitude[5:0], 7'd0};
  endfunction

  logic [27:0] line_codes;

  assign line_codes = code_override ? override_codes : next_codes;

  always_ff @(posedge ck_word or negedge reset_n) begin
    if (!reset_n) begin
      {dac_pe_n, dac_pe_p} <= '0;
      {dac_me_n, dac_me_p} <= '0;
      {dac_po_n, dac_po_p} <= '0;
      {dac_mo_n, dac_mo_p} <= '0;
      {dac_ed_n, dac_ed_p} <= '0;
    end else begin
      {dac_pe_n, dac_pe_p} <= dac_lines(line_codes[6:0]);
      {dac_me_n, dac_me_p} <= dac_lines(line_codes[13:7]);
      {dac_po_n, dac_po_p} <= dac_lines(line_codes[20:14]);
      {dac_mo_n, dac_mo_p} <= dac_lines(line_codes[27:21]);
      {dac_ed_n, dac_ed_p} <= dac_lines(next_code_ed);
    end
  end

  // The interpolator lines come from rx_cdr's registers, so each complement is one inverter
  // behind its register and can't glitch
  assign pi_data_select_b = ~pi_data_select;
  assign pi_data_thermometer_b = ~pi_data_thermometer;
  assign pi_edge_select_b = ~pi_edge_select;
  assign pi_edge_thermometer_b = ~pi_edge_thermometer;

  // Registered like the codes, so that no pin glitches while the state changes
  always_ff @(posedge ck_word or negedge reset_n) begin
    if (!reset_n) begin
      cal_short <= 1'b0;
      done <= 1'b0;
    end else begin
      cal_short <= training_cal_short || cal_short_force;
      done <= training_done;
    end
  end

endmodule
