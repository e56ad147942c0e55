// Bring-up sequencer: offset calibration, wait for the far end, clock recovery, h1 search and the
// codes it drives. Calibration shorts the inputs and sets each slicer's trim by successive
// approximation, with the other phase parked at a full-scale code so that the select is constant,
// and the edge slicer last on its own decisions. We then wait for a run of words with transitions,
// with every threshold a few codes above zero so that noise alone makes none, and let the clock
// recovery lock with every h1 code at zero. The h1 search then sweeps +c and -c with the unrolled
// tap live, locks the free-running reference at the centre of the clean run, then sweeps one code
// on every slicer and scores each one only on the bits whose previous bit selects it. Every state
// is bounded by a count of words.
module rx_train #(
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
  parameter int CDR_LOCK_TIMEOUT_WORDS = 5120
) (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,
  input  logic        skip_calibration,
  input  logic        trim_write,
  input  logic [27:0] trim_data,
  input  logic        edge_trim_write,
  input  logic [6:0]  edge_trim_data,
  input  logic        h1_write,
  input  logic [31:0] h1_data,

  // checker results, registered one word after the word they describe
  input  logic [4:0]  ones_even,
  input  logic [4:0]  ones_odd,
  input  logic [4:0]  ones_edge,
  input  logic [5:0]  sync_errors,
  input  logic        flat,
  input  logic        reference_zero,
  input  logic [19:0] class_errors,
  input  logic [19:0] class_bits,
  input  logic        cdr_locked,
  input  logic        cdr_timeout,

  output logic        seed,
  output logic        count_enable,
  output logic        clear_counters,
  output logic [27:0] codes,
  output logic [6:0]  code_ed,
  output logic [27:0] next_codes,
  output logic [6:0]  next_code_ed,
  output logic        cal_short,
  output logic        cdr_run,
  output logic        cdr_restart,
  output logic        cdr_acquire,
  output logic        search_open,
  output logic        search_votes,
  output logic        reference_votes,
  output logic [27:0] trims,
  output logic [6:0]  trim_ed,
  output logic [31:0] h1_codes,
  output logic [5:0]  coarse_code,
  output logic [31:0] run_lengths,
  output logic [3:0]  state_code,
  output logic        done,
  output logic        calibrated,
  output logic        wait_timeout,
  output logic        locked,
  output logic        lock_timeout,
  output logic        state_timeout,
  output logic        coarse_fail,
  output logic [4:0]  cal_fail,
  output logic [3:0]  h1_fail
);
  import rx_prbs_pkg::*;

  localparam int CAL_WORDS = CAL_DECISIONS / 16;
  localparam int CAL_LIMIT = 2 * 5 * 8 * (SETTLE_WORDS + CAL_WORDS + 1);
  localparam int COARSE_LIMIT = 2 * 64 * (SETTLE_WORDS + COARSE_WORDS + 1);
  localparam int FINE_LIMIT = 2 * 256 * (SETTLE_WORDS + FINE_WORDS + 1);
  localparam int LOCK_START = SETTLE_WORDS + 2;
  localparam logic [15:0] HALF = 16'(CAL_DECISIONS / 2);

  typedef enum logic [3:0] {
    IDLE = 4'd0,
    CALIBRATE = 4'd1,
    WAIT = 4'd2,
    CDR_LOCK = 4'd3,
    COARSE = 4'd4,
    COARSE_PICK = 4'd5,
    LOCK = 4'd6,
    FINE = 4'd7,
    FINE_PICK = 4'd8,
    DONE = 4'd9
  } state_t;

  state_t state;
  logic [23:0] state_words;
  logic [15:0] word_index;
  logic timed_out;

  // Slicer order everywhere: 0 pe, 1 me, 2 po, 3 mo, and the edge slicer 4 in calibration
  logic signed [6:0] trim [4];
  logic signed [6:0] edge_trim;
  logic signed [7:0] h1 [4];

  // Calibration
  logic [2:0]  cal_slicer;
  logic [2:0]  cal_step;
  logic [6:0]  cal_level;
  logic [6:0]  cal_trial;
  logic [15:0] ones_total;

  // Wait for transitions
  logic [15:0] transition_words;

  // Coarse sweep and lock
  logic [6:0]  coarse;
  logic        dirty;
  logic [6:0]  coarse_length;
  logic [6:0]  coarse_first;
  logic [6:0]  coarse_run_start;
  logic [6:0]  coarse_run_length;
  logic [6:0]  coarse_best_start;
  logic [6:0]  coarse_best_length;
  logic [6:0]  coarse_dirty_codes;
  logic        coarse_stop;
  logic        coarse_passed;

  // Fine sweep
  logic signed [8:0] sweep;
  logic signed [8:0] sweep_first;
  logic signed [8:0] sweep_last;
  logic signed [6:0] trim_high;
  logic signed [6:0] trim_low;
  logic [3:0]  class_dirty;
  logic [15:0] class_total [4];
  logic signed [9:0] fine_code [4];
  logic [3:0]  fine_clean;
  logic [7:0]  fine_length [4];
  logic signed [6:0] fine_first [4];
  logic signed [6:0] run_start [4];
  logic [7:0]  run_length [4];
  logic signed [6:0] best_start [4];
  logic [7:0]  best_length [4];
  logic signed [6:0] centre [4];
  logic [3:0]  cut;

  // Measurement windows
  logic active;
  logic measuring;
  logic evaluate;
  logic [15:0] window;
  logic [6:0] code [4];

  always_comb begin
    case (state)
      CALIBRATE: window = 16'(CAL_WORDS);
      COARSE: window = 16'(COARSE_WORDS);
      FINE: window = 16'(FINE_WORDS);
      default: window = 16'(LOCK_WORDS);
    endcase
  end

  assign active = state == CALIBRATE || state == COARSE || state == LOCK || state == FINE;
  assign measuring = active && ((state == LOCK)
      ? (word_index >= 16'(LOCK_START) && word_index < 16'(LOCK_START) + window)
      : (word_index >= 16'(SETTLE_WORDS) && word_index < 16'(SETTLE_WORDS) + window));
  assign evaluate = active && ((state == LOCK)
      ? (word_index == 16'(LOCK_START) + window)
      : (word_index == 16'(SETTLE_WORDS) + window));
  assign seed = (state == LOCK) && (word_index == 16'(SETTLE_WORDS));

  // Calibration trial in offset binary
  assign cal_trial = (cal_step == 3'd7) ? cal_level : (cal_level | (7'h40 >> cal_step));

  // Coarse run after the current code
  assign coarse_length = dirty ? 7'd0 : coarse_run_length + 7'd1;
  assign coarse_first = (coarse_length == 7'd1) ? coarse : coarse_run_start;

  // The sweep ends a few dirty codes past a clean run, because the clock recovery hears nothing
  // from a dirty word and runs on its frequency term alone
  assign coarse_stop = coarse == 7'd63 || (dirty && coarse_best_length >= 7'd2
      && coarse_dirty_codes >= 7'(COARSE_PAST - 1));

  // Fine sweep limits cover the whole code range of every slicer
  always_comb begin
    trim_high = trim[0];
    trim_low = trim[0];
    for (int k = 1; k < 4; k++) begin
      if (trim[k] > trim_high) trim_high = trim[k];
      if (trim[k] < trim_low) trim_low = trim[k];
    end
  end

  assign sweep_first = -9'sd64 - 9'(trim_high);
  assign sweep_last = 9'sd63 - 9'(trim_low);

  // Fine runs after the current code, a saturated code breaking the run
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      fine_code[k] = 10'(trim[k]) + 10'(sweep);
      fine_clean[k] = fine_code[k] >= -10'sd64 && fine_code[k] <= 10'sd63 && !class_dirty[k] &&
                      class_total[k] >= 16'(MIN_CONDITIONED);
      fine_length[k] = fine_clean[k] ? run_length[k] + 8'd1 : 8'd0;
      fine_first[k] = (fine_length[k] == 8'd1) ? fine_code[k][6:0] : run_start[k];
      centre[k] = best_start[k] + 7'(best_length[k] >> 1);
      cut[k] = best_start[k] == -7'sd64 || 8'(best_start[k]) + best_length[k] - 8'd1 == 8'd63;
    end
  end

  // Slicer codes
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      case (state)
        CALIBRATE: begin
          if (cal_slicer[2]) code[k] = 7'h00;
          else if (cal_slicer[1] != (k >= 2)) code[k] = cal_slicer[0] ? 7'h3f : 7'h40;
          else if (cal_slicer == 3'(k)) code[k] = cal_trial ^ 7'h40;
          else code[k] = 7'h00;
        end
        WAIT: code[k] = saturate(10'(trim[k]) + 10'(WAIT_CODE));
        CDR_LOCK: code[k] = trim[k];
        COARSE, COARSE_PICK, LOCK: begin
          if (k % 2 == 0) code[k] = saturate(10'(trim[k]) + 10'(coarse));
          else code[k] = saturate(10'(trim[k]) - 10'(coarse));
        end
        FINE: code[k] = saturate(fine_code[k]);
        default: code[k] = saturate(10'(trim[k]) + 10'(h1[k]));
      endcase
    end
  end

  // The next codes also go out, so that rx_logic can register its decoded DAC lines on the same
  // edge as the codes
  assign next_codes = {code[3], code[2], code[1], code[0]};
  assign next_code_ed = (state == CALIBRATE && cal_slicer[2]) ? cal_trial ^ 7'h40 : edge_trim;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      codes <= '0;
      code_ed <= '0;
    end else begin
      codes <= next_codes;
      code_ed <= next_code_ed;
    end
  end

  // Time-outs
  always_comb begin
    case (state)
      CALIBRATE: timed_out = state_words >= 24'(CAL_LIMIT);
      WAIT: timed_out = state_words >= 24'(WAIT_TIMEOUT_WORDS);
      CDR_LOCK: timed_out = state_words >= 24'(CDR_LOCK_TIMEOUT_WORDS);
      COARSE: timed_out = state_words >= 24'(COARSE_LIMIT);
      LOCK: timed_out = state_words >= 24'(LOCK_TIMEOUT_WORDS);
      FINE: timed_out = state_words >= 24'(FINE_LIMIT);
      default: timed_out = 1'b0;
    endcase
  end

  // Sequencer
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      state_words <= '0;
      word_index <= '0;
      cal_slicer <= '0;
      cal_step <= '0;
      cal_level <= '0;
      ones_total <= '0;
      transition_words <= '0;
      coarse <= '0;
      dirty <= 1'b0;
      coarse_run_start <= '0;
      coarse_run_length <= '0;
      coarse_best_start <= '0;
      coarse_best_length <= '0;
      coarse_dirty_codes <= '0;
      coarse_passed <= 1'b0;
      sweep <= '0;
      class_dirty <= '0;
      calibrated <= 1'b0;
      wait_timeout <= 1'b0;
      locked <= 1'b0;
      lock_timeout <= 1'b0;
      state_timeout <= 1'b0;
      coarse_fail <= 1'b0;
      cal_fail <= '0;
      h1_fail <= '0;
      clear_counters <= 1'b0;
      cdr_restart <= 1'b0;
      edge_trim <= '0;
      for (int k = 0; k < 4; k++) begin
        trim[k] <= '0;
        h1[k] <= '0;
        class_total[k] <= '0;
        run_start[k] <= '0;
        run_length[k] <= '0;
        best_start[k] <= '0;
        best_length[k] <= '0;
      end
    end else begin
      clear_counters <= 1'b0;
      cdr_restart <= 1'b0;
      if (state_words != '1) state_words <= state_words + 24'd1;
      if (active || state == WAIT || (state == DONE && !count_enable))
        word_index <= word_index + 16'd1;

      // Register writes land in any state, and a running search overwrites them. Written
      // trims are no longer a calibration's.
      if (trim_write) begin
        for (int k = 0; k < 4; k++) trim[k] <= trim_data[7*k +: 7];
        calibrated <= 1'b0;
      end
      if (edge_trim_write) begin
        edge_trim <= edge_trim_data;
        calibrated <= 1'b0;
      end
      if (h1_write)
        for (int k = 0; k < 4; k++) h1[k] <= h1_data[8*k +: 8];

      if (measuring) begin
        ones_total <= ones_total + 16'(cal_slicer[1] ? ones_odd : ones_even);
        if (state == COARSE && (sync_errors != '0 || flat)) dirty <= 1'b1;
        if (state == LOCK && (class_errors != '0 || flat || reference_zero)) dirty <= 1'b1;
        for (int k = 0; k < 4; k++) begin
          if (class_errors[5*k +: 5] != '0) class_dirty[k] <= 1'b1;
          class_total[k] <= class_total[k] + 16'(class_bits[5*k +: 5]);
        end
      end
      if (measuring && cal_slicer == 3'd4) ones_total <= ones_total + 16'(ones_edge);

      if (start) begin
        if (skip_calibration) state <= WAIT;
        else state <= CALIBRATE;
        state_words <= '0;
        word_index <= '0;
        cal_slicer <= '0;
        cal_step <= '0;
        cal_level <= '0;
        ones_total <= '0;
        transition_words <= '0;
        coarse <= '0;
        dirty <= 1'b0;
        coarse_run_length <= '0;
        coarse_best_start <= '0;
        coarse_best_length <= '0;
        coarse_dirty_codes <= '0;
        coarse_passed <= 1'b0;
        class_dirty <= '0;
        for (int k = 0; k < 4; k++) class_total[k] <= '0;
        wait_timeout <= 1'b0;
        locked <= 1'b0;
        lock_timeout <= 1'b0;
        state_timeout <= 1'b0;
        coarse_fail <= 1'b0;
        if (!skip_calibration) begin
          cal_fail <= '0;
          calibrated <= 1'b0;
        end
        h1_fail <= '0;
      end else if (timed_out) begin
        if (state == LOCK) begin
          lock_timeout <= 1'b1;
          for (int k = 0; k < 4; k++) h1[k] <= (k % 2 == 0) ? 8'(coarse) : -8'(coarse);
        end else if (state == WAIT) begin
          wait_timeout <= 1'b1;
        end else begin
          state_timeout <= 1'b1;
        end
        state <= DONE;
        word_index <= '0;
        clear_counters <= 1'b1;
      end else if (state == COARSE_PICK) begin
        state <= LOCK;
        state_words <= '0;
        word_index <= '0;
        if (coarse_best_length != '0) begin
          coarse <= coarse_best_start + (coarse_best_length >> 1);
        end else begin
          coarse <= '0;
          coarse_fail <= 1'b1;
          h1_fail <= '1;
        end
      end else if (state == WAIT) begin
        // A word with no transition starts the run again
        if (word_index >= 16'(SETTLE_WORDS)) begin
          if (flat) begin
            transition_words <= '0;
          end else if (transition_words == 16'(WAIT_WORDS - 1)) begin
            // The clock recovery's lock time-out starts again from here
            state <= CDR_LOCK;
            state_words <= '0;
            word_index <= '0;
            cdr_restart <= 1'b1;
          end else begin
            transition_words <= transition_words + 16'd1;
          end
        end
      end else if (state == CDR_LOCK) begin
        if (cdr_timeout) begin
          state <= DONE;
          word_index <= '0;
          clear_counters <= 1'b1;
        end else if (cdr_locked) begin
          state <= COARSE;
          state_words <= '0;
          word_index <= '0;
          coarse <= '0;
          dirty <= 1'b0;
          coarse_dirty_codes <= '0;
          coarse_passed <= 1'b0;
        end
      end else if (state == FINE_PICK) begin
        for (int k = 0; k < 4; k++) begin
          if (best_length[k] == '0 || (cut[k] && best_length[k] < 8'(MIN_RUN)))
            h1_fail[k] <= 1'b1;
          else
            h1[k] <= 8'(centre[k]) - 8'(trim[k]);
        end
        state <= DONE;
        word_index <= '0;
        clear_counters <= 1'b1;
      end else if (evaluate) begin
        word_index <= '0;
        ones_total <= '0;
        dirty <= 1'b0;
        class_dirty <= '0;
        for (int k = 0; k < 4; k++) class_total[k] <= '0;

        case (state)
          // One approximation step, then a check at the final code for the rails
          CALIBRATE: begin
            if (cal_step != 3'd7) begin
              if (ones_total > HALF) cal_level <= cal_trial;
              cal_step <= cal_step + 3'd1;
            end else begin
              if ((cal_level == 7'h7f && ones_total > HALF) ||
                  (cal_level == 7'h00 && ones_total <= HALF))
                cal_fail[cal_slicer] <= 1'b1;
              if (cal_slicer[2]) edge_trim <= cal_level ^ 7'h40;
              else trim[cal_slicer[1:0]] <= cal_level ^ 7'h40;
              cal_level <= '0;
              cal_step <= '0;
              cal_slicer <= cal_slicer + 3'd1;
              if (cal_slicer == 3'd4) begin
                cal_slicer <= '0;
                state <= WAIT;
                state_words <= '0;
                transition_words <= '0;
                calibrated <= 1'b1;
              end
            end
          end

          // Longest clean run of c, where a word with no transition counts as an error
          COARSE: begin
            coarse_run_length <= coarse_length;
            coarse_run_start <= coarse_first;
            if (coarse_length > coarse_best_length) begin
              coarse_best_length <= coarse_length;
              coarse_best_start <= coarse_first;
            end
            coarse_dirty_codes <= dirty ? coarse_dirty_codes + 7'd1 : 7'd0;
            if (dirty && coarse_run_length >= 7'd2) coarse_passed <= 1'b1;
            if (coarse_stop) state <= COARSE_PICK;
            else coarse <= coarse + 7'd1;
          end

          // A clean check locks the reference, else it is seeded again
          LOCK: begin
            if (!dirty) begin
              locked <= 1'b1;
              state <= FINE;
              state_words <= '0;
              sweep <= sweep_first;
              for (int k = 0; k < 4; k++) begin
                run_length[k] <= '0;
                best_length[k] <= '0;
                best_start[k] <= '0;
              end
            end
          end

          FINE: begin
            for (int k = 0; k < 4; k++) begin
              run_length[k] <= fine_length[k];
              run_start[k] <= fine_first[k];
              if (fine_length[k] > best_length[k]) begin
                best_length[k] <= fine_length[k];
                best_start[k] <= fine_first[k];
              end
            end
            if (sweep == sweep_last) state <= FINE_PICK;
            else sweep <= sweep + 9'sd1;
          end

          default: ;
        endcase
      end
    end
  end

  // Counting starts once the final codes have reached the words
  assign count_enable = state == DONE && word_index >= 16'(LOCK_START);
  assign cal_short = state == CALIBRATE;

  // The loop runs once the slicers see the line, and learns its rate faster until it first locks.
  // Until the reference has locked, the h1 search's words vote only where they are clean and
  // their coarse code continues the sweep's first clean run of two codes or more. A few codes
  // past that run the slicers can give a second clean run of the pattern one bit early, whose
  // votes all say early and walk the clock a UI within 30 words.
  assign cdr_run = state != IDLE && state != CALIBRATE;
  assign cdr_acquire = state == WAIT || state == CDR_LOCK;
  // The first words of done still come from the sweep's last codes, so they do not vote.
  assign search_open = state == COARSE || state == COARSE_PICK || (state == LOCK && !locked)
                       || (state == DONE && !count_enable);
  assign search_votes = (state == COARSE && !coarse_passed
                         && (coarse == '0 || coarse_run_length != '0))
                        || state == LOCK;

  // The fine sweep moves every slicer out of its run, so the locked reference gives the phase
  // detector its data bits until the pick. After that the received words do, because the far
  // end may change its pattern, its phase or its polarity once the link is up.
  assign reference_votes = locked && (state == FINE || state == FINE_PICK);
  assign done = state == DONE;
  assign state_code = state;
  assign coarse_code = coarse[5:0];
  assign trim_ed = edge_trim;

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      trims[7*k +: 7] = trim[k];
      h1_codes[8*k +: 8] = h1[k];
      run_lengths[8*k +: 8] = best_length[k];
    end
  end

endmodule
