// Self-synchronising check, free-running reference and error counters on the 32-bit word.
// The self-synchronising check needs no state beyond the previous word. The reference is loaded
// from one received word when the sequencer asks and then runs on its own, so every later error
// is seen as a single flipped bit and is classed by phase and by the reference's previous bit.
// With invert set, the word is inverted ahead of both checks.
module rx_checker (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [31:0] rx_word,
  input  logic [15:0] rx_edges,
  input  logic        prbs31,
  input  logic        invert,
  input  logic        seed,
  input  logic        count_enable,
  input  logic        clear,

  // per-word results, registered
  output logic [4:0]  ones_even,
  output logic [4:0]  ones_odd,
  output logic [4:0]  ones_edge,
  output logic [5:0]  sync_errors,
  output logic        flat,
  output logic        reference_zero,
  output logic [19:0] class_errors,
  output logic [19:0] class_bits,

  // the word now in rx_word: the reference's bits as sliced, and no error or flat word seen
  output logic [31:0] reference_sliced,
  output logic        clean,

  // running counts for the registers
  output logic [31:0] sync_count,
  output logic [127:0] class_count,
  output logic [31:0] word_count
);
  import rx_prbs_pkg::*;

  logic [31:0] data;
  logic [31:0] previous_sliced;
  logic [30:0] rx_history;
  logic [30:0] ref_history;
  logic [31:0] expected;
  logic [31:0] wrong;
  logic [31:0] previous;
  logic [15:0] class_mask [4];
  logic [15:0] class_wrong [4];
  logic [19:0] errors_now;
  logic [19:0] bits_now;

  // Polarity
  assign data = rx_word ^ {32{invert}};

  // Reference and classes. The select latch acts on the sliced bit, before the inversion, so
  // the classes do as well.
  assign expected = prbs_next(ref_history, prbs31);
  assign wrong = data ^ expected;
  assign previous = {expected[30:0], ref_history[30]};
  assign previous_sliced = previous ^ {32{invert}};
  assign reference_sliced = expected ^ {32{invert}};
  assign clean = self_sync_errors(data, rx_history, prbs31) == '0 && rx_word != '0 && rx_word != '1;
  assign class_mask[0] = phase_bits(previous_sliced, 1'b0);
  assign class_mask[1] = ~phase_bits(previous_sliced, 1'b0);
  assign class_mask[2] = phase_bits(previous_sliced, 1'b1);
  assign class_mask[3] = ~phase_bits(previous_sliced, 1'b1);
  assign class_wrong[0] = phase_bits(wrong, 1'b0);
  assign class_wrong[1] = phase_bits(wrong, 1'b0);
  assign class_wrong[2] = phase_bits(wrong, 1'b1);
  assign class_wrong[3] = phase_bits(wrong, 1'b1);

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      errors_now[5*k +: 5] = count16(class_wrong[k] & class_mask[k]);
      bits_now[5*k +: 5] = count16(class_mask[k]);
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rx_history <= '0;
      ref_history <= '0;
      ones_even <= '0;
      ones_odd <= '0;
      ones_edge <= '0;
      sync_errors <= '0;
      flat <= 1'b0;
      reference_zero <= 1'b1;
      class_errors <= '0;
      class_bits <= '0;
    end else begin
      rx_history <= data[31:1];
      ref_history <= seed ? data[31:1] : expected[31:1];

      // Calibration trims the slicers themselves, so their ones are counted before the inversion
      ones_even <= count16(phase_bits(rx_word, 1'b0));
      ones_odd <= count16(phase_bits(rx_word, 1'b1));
      ones_edge <= count16(rx_edges);

      sync_errors <= popcount(self_sync_errors(data, rx_history, prbs31));
      flat <= (rx_word == '0) || (rx_word == '1);
      reference_zero <= prbs31 ? (ref_history == '0) : (ref_history[30:24] == '0);
      class_errors <= errors_now;
      class_bits <= bits_now;
    end
  end

  // Counters, saturating
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sync_count <= '0;
      class_count <= '0;
      word_count <= '0;
    end else if (clear) begin
      sync_count <= '0;
      class_count <= '0;
      word_count <= '0;
    end else if (count_enable) begin
      if (sync_count < 32'hffff_ffc0) sync_count <= sync_count + {26'b0, sync_errors};
      for (int k = 0; k < 4; k++)
        if (class_count[32*k +: 32] < 32'hffff_ffe0)
          class_count[32*k +: 32] <= class_count[32*k +: 32] + {27'b0, class_errors[5*k +: 5]};
      if (word_count != '1) word_count <= word_count + 32'd1;
    end
  end

endmodule
