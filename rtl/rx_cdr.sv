// Clock recovery: Alexander phase detector, bang-bang loop filter and the interpolator decode.
// Every even-to-odd transition in a word gives one early or late vote from the edge sample
// between the two bits, and the majority moves a phase accumulator by one code. An integrator of
// the same votes adds its learned rate to the accumulator every word, so a frequency offset is
// followed without a standing phase error. The top six bits of the accumulator are the code, and
// the interpolator lines are decoded into registers from the next code. Lock is declared on a
// window's vote balance, but only once the integrator has had a few windows at the acquisition
// gain after the first balanced one, so that the frequency term has settled.
module rx_cdr #(
  parameter int FRACTION_BITS = 10,
  parameter int FREQUENCY_BITS = 12,
  parameter int ACQUIRE_GAIN = 4,
  parameter int TRACK_GAIN = 1,
  parameter int LOCK_WINDOW = 128,
  parameter int LOCK_BOUND = 12,
  parameter int LOCK_MIN_VOTES = 64,
  parameter int LOCK_SETTLE_WINDOWS = 5,
  parameter int HOLD_BOUND = 40,
  parameter int TIMEOUT_WORDS = 2560
) (
  input  logic        clk,
  input  logic        reset_n,

  input  logic [31:0] data,
  input  logic [15:0] edges,
  input  logic [31:0] next_data,
  input  logic [15:0] next_edges,
  input  logic        next_votes,
  input  logic        run,
  input  logic        acquire,
  input  logic        ignore,
  input  logic        restart,

  input  logic        freeze,
  input  logic        override,
  input  logic [5:0]  override_code,
  input  logic signed [3:0] offset,

  output logic [5:0]  code,
  output logic [5:0]  data_code,
  output logic [1:0]  data_select,
  output logic [15:0] data_thermometer,
  output logic [1:0]  edge_select,
  output logic [15:0] edge_thermometer,
  output logic signed [FREQUENCY_BITS-1:0] frequency,
  output logic        locked,
  output logic        timeout
);
  import rx_prbs_pkg::*;

  localparam int PHASE_BITS = 6 + FRACTION_BITS;
  localparam int WINDOW_BITS = $clog2(LOCK_WINDOW + 1);
  localparam int TIMER_BITS = $clog2(TIMEOUT_WORDS + 1);
  localparam logic signed [FREQUENCY_BITS-1:0] FREQUENCY_MAX = {1'b0, {(FREQUENCY_BITS-1){1'b1}}};

  // Quadrant selects and thermometer of one code
  function automatic logic [17:0] decode(input logic [5:0] value);
    logic [4:0] units;
    units = value[4] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
    return {value[5], value[5] ^ value[4], 16'((17'd1 << units) - 17'd1)};
  endfunction

  // Early and late counts of one word
  function automatic logic [9:0] count_votes(input logic [31:0] bits, input logic [15:0] samples);
    logic [15:0] even_bits;
    logic [15:0] odd_bits;
    logic [15:0] transition;
    even_bits = phase_bits(bits, 1'b0);
    odd_bits = phase_bits(bits, 1'b1);
    transition = even_bits ^ odd_bits;

    // An edge sample that still shows the earlier bit was taken before the crossing
    return {count16(transition & ~(samples ^ even_bits)),
            count16(transition & ~(samples ^ odd_bits))};
  endfunction

  function automatic logic signed [1:0] majority(input logic [9:0] counts);
    return (counts[9:5] > counts[4:0]) ? 2'sd1 : (counts[4:0] > counts[9:5]) ? -2'sd1 : 2'sd0;
  endfunction

  // Votes. With next_votes set they come from the packed word that the word register takes on
  // this edge, which saves the loop a word. The packed word has settled two ck2 periods before
  // the edge, and the SDC gives that path the same two periods as the word register's. Each
  // source is counted on its own and the mux takes the votes, because with the mux ahead of one
  // count the path from the packed word came out 190 ps past its 1 ns in synthesis at the slow
  // corner, against 45 ps this way, before any timing repair.
  logic signed [1:0] vote;
  logic signed [1:0] step;

  assign vote = next_votes ? majority(count_votes(next_data, next_edges))
                           : majority(count_votes(data, edges));

  // The vote is registered before the filter and the lock count, because the reference's bits,
  // the counts and the filter's adders together took 2.2 ns against the 2 ns word period at the
  // slow corner
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) step <= 2'sd0;
    else step <= (run && !ignore) ? vote : 2'sd0;
  end

  // Loop filter
  logic [PHASE_BITS-1:0] phase;
  logic [PHASE_BITS-1:0] phase_next;
  logic signed [FREQUENCY_BITS:0] frequency_sum;
  logic signed [FREQUENCY_BITS-1:0] frequency_next;
  logic signed [FREQUENCY_BITS-1:0] gain;
  logic [5:0] code_next;

  assign gain = FREQUENCY_BITS'(acquire ? ACQUIRE_GAIN : TRACK_GAIN);
  assign frequency_sum = (step > 0) ? frequency + gain : (step < 0) ? frequency - gain
                                                                     : (FREQUENCY_BITS+1)'(frequency);

  always_comb begin
    if (frequency_sum > (FREQUENCY_BITS+1)'(FREQUENCY_MAX)) frequency_next = FREQUENCY_MAX;
    else if (frequency_sum < -(FREQUENCY_BITS+1)'(FREQUENCY_MAX)) frequency_next = -FREQUENCY_MAX;
    else frequency_next = frequency_sum[FREQUENCY_BITS-1:0];

    if (override) phase_next = {override_code, FRACTION_BITS'(0)};
    else if (!run || freeze) phase_next = phase;
    else phase_next = phase + PHASE_BITS'(step) * PHASE_BITS'(1 << FRACTION_BITS)
                      + PHASE_BITS'(frequency);
  end

  assign code_next = phase_next[PHASE_BITS-1 -: 6];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase <= '0;
      frequency <= '0;
      code <= '0;
      data_code <= '0;
      {data_select, data_thermometer} <= decode(6'd0);
      {edge_select, edge_thermometer} <= decode(6'd16);
    end else begin
      phase <= phase_next;
      if (run && !freeze && !override) frequency <= frequency_next;
      code <= code_next;
      data_code <= code_next + 6'(offset);
      {data_select, data_thermometer} <= decode(code_next + 6'(offset));
      {edge_select, edge_thermometer} <= decode(code_next + 6'd16);
    end
  end

  // Lock detection. A window's balance is the phase that the proportional path had to make up
  // over it, so a bound of 12 in 128 words still admits about 90 ppm that the integrator has not
  // learned. After the first balanced window the integrator gets LOCK_SETTLE_WINDOWS more windows
  // at the acquisition gain, whose time constant is about two windows, and lock then needs one
  // more balanced window. Once locked, a wider bound holds the lock, because below 10 MHz the
  // jitter mask is a frequency modulation of up to 196 ppm that the tracking gain follows only
  // in part.
  localparam int SETTLE_BITS = $clog2(LOCK_SETTLE_WINDOWS + 1);

  logic [WINDOW_BITS-1:0] window_words;
  logic [WINDOW_BITS-1:0] voted_words;
  logic signed [WINDOW_BITS+1:0] balance;
  logic signed [WINDOW_BITS+1:0] balance_next;
  logic signed [WINDOW_BITS+1:0] bound;
  logic [SETTLE_BITS-1:0] settle_windows;
  logic balanced;
  logic balance_seen;
  logic [TIMER_BITS-1:0] timer;
  logic ever_locked;

  assign balance_next = balance + (WINDOW_BITS+2)'(step);
  assign bound = (WINDOW_BITS+2)'(locked ? HOLD_BOUND : LOCK_BOUND);
  assign balanced = balance_next <= bound && balance_next >= -bound
                    && voted_words + WINDOW_BITS'(step != 0) >= WINDOW_BITS'(LOCK_MIN_VOTES);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      window_words <= '0;
      voted_words <= '0;
      balance <= '0;
      settle_windows <= '0;
      balance_seen <= 1'b0;
      timer <= '0;
      ever_locked <= 1'b0;
      locked <= 1'b0;
      timeout <= 1'b0;
    end else if (restart || !run) begin
      window_words <= '0;
      voted_words <= '0;
      balance <= '0;
      if (restart) begin
        settle_windows <= '0;
        balance_seen <= 1'b0;
        timer <= '0;
        ever_locked <= 1'b0;
        locked <= 1'b0;
        timeout <= 1'b0;
      end
    end else begin
      if (window_words == WINDOW_BITS'(LOCK_WINDOW - 1)) begin
        if (balanced) balance_seen <= 1'b1;
        if ((balanced || balance_seen) && settle_windows != SETTLE_BITS'(LOCK_SETTLE_WINDOWS))
          settle_windows <= settle_windows + 1'b1;
        locked <= balanced && settle_windows == SETTLE_BITS'(LOCK_SETTLE_WINDOWS);
        window_words <= '0;
        voted_words <= '0;
        balance <= '0;
      end else begin
        window_words <= window_words + 1'b1;
        voted_words <= voted_words + WINDOW_BITS'(step != 0);
        balance <= balance_next;
      end

      if (locked) ever_locked <= 1'b1;
      if (!ever_locked && !locked) begin
        if (timer == TIMER_BITS'(TIMEOUT_WORDS - 1)) timeout <= 1'b1;
        if (timer != TIMER_BITS'(TIMEOUT_WORDS - 1)) timer <= timer + 1'b1;
      end
    end
  end

endmodule
