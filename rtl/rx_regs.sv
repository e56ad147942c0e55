// Register block on the word clock
module rx_regs (
  input  logic         clk,
  input  logic         reset_n,
  input  logic         write,
  input  logic [3:0]   address,
  input  logic [31:0]  write_data,
  output logic [31:0]  read_data,

  // control
  output logic         start,
  output logic         prbs31,
  output logic         invert,
  output logic         skip_calibration,
  output logic         code_override,
  output logic         cal_short_force,
  output logic         clear,
  output logic         trim_write,
  output logic         h1_write,
  output logic         edge_trim_write,
  output logic [27:0]  override_codes,
  output logic         cdr_freeze,
  output logic         cdr_override,
  output logic [5:0]   cdr_override_code,
  output logic signed [3:0] data_code_offset,

  // status and results
  input  logic [3:0]   state_code,
  input  logic         done,
  input  logic         calibrated,
  input  logic         wait_timeout,
  input  logic         locked,
  input  logic         lock_timeout,
  input  logic         state_timeout,
  input  logic         coarse_fail,
  input  logic [4:0]   cal_fail,
  input  logic [3:0]   h1_fail,
  input  logic [27:0]  trims,
  input  logic [6:0]   trim_ed,
  input  logic [31:0]  h1_codes,
  input  logic [27:0]  codes,
  input  logic [5:0]   coarse_code,
  input  logic [31:0]  run_lengths,
  input  logic [31:0]  sync_count,
  input  logic [127:0] class_count,
  input  logic [31:0]  word_count,
  input  logic [5:0]   cdr_code,
  input  logic [5:0]   data_code,
  input  logic signed [11:0] cdr_frequency,
  input  logic         cdr_locked,
  input  logic         cdr_timeout
);

  logic [31:0] status;
  logic [31:0] control;
  logic [31:0] cdr_control;
  logic [31:0] cdr_status;

  // A code written as a byte keeps its low 7 bits, and its sign bit is dropped on purpose
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0] code_sign_bits;
  /* verilator lint_on UNUSEDSIGNAL */
  assign code_sign_bits = {write_data[31], write_data[23], write_data[15], write_data[7]};

  // Write strobes. Start and clear come a word late, so that control bits written with
  // them are already in place.
  assign trim_write = write && address == 4'h2;
  assign h1_write = write && address == 4'h3;
  assign edge_trim_write = write && address == 4'he && write_data[24];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start <= 1'b0;
      clear <= 1'b0;
    end else begin
      start <= write && address == 4'h0 && write_data[0];
      clear <= write && address == 4'h0 && write_data[4];
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      prbs31 <= 1'b0;
      invert <= 1'b0;
      skip_calibration <= 1'b0;
      code_override <= 1'b0;
      cal_short_force <= 1'b0;
      override_codes <= '0;
      cdr_freeze <= 1'b0;
      cdr_override <= 1'b0;
      cdr_override_code <= '0;
      data_code_offset <= '0;
    end else if (write) begin
      if (address == 4'h0) begin
        prbs31 <= write_data[1];
        skip_calibration <= write_data[2];
        code_override <= write_data[3];
        cal_short_force <= write_data[5];
        invert <= write_data[6];
      end
      if (address == 4'h5) override_codes <= {write_data[30:24], write_data[22:16],
                                              write_data[14:8], write_data[6:0]};
      if (address == 4'he) begin
        cdr_override_code <= write_data[5:0];
        cdr_override <= write_data[8];
        cdr_freeze <= write_data[9];
        data_code_offset <= write_data[15:12];
      end
    end
  end

  assign control = {25'b0, invert, cal_short_force, 1'b0, code_override, skip_calibration, prbs31,
                    1'b0};
  assign status = {8'b0, cdr_timeout, cdr_locked, cal_fail[4], wait_timeout, h1_fail,
                   cal_fail[3:0], state_code, calibrated, coarse_fail, state_timeout, locked,
                   lock_timeout, |h1_fail, |cal_fail, done};
  assign cdr_control = {8'b0, trim_ed[6], trim_ed, data_code_offset, 2'b0, cdr_freeze, cdr_override,
                        2'b0, cdr_override_code};
  assign cdr_status = {{4{cdr_frequency[11]}}, cdr_frequency, 2'b0, data_code, cdr_timeout,
                       cdr_locked, cdr_code};

  // Codes are sign-extended to bytes, pe in the low byte
  function automatic logic [31:0] bytes(input logic [27:0] packed_codes);
    return {{packed_codes[27], packed_codes[27:21]}, {packed_codes[20], packed_codes[20:14]},
            {packed_codes[13], packed_codes[13:7]}, {packed_codes[6], packed_codes[6:0]}};
  endfunction

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      read_data <= '0;
    end else begin
      case (address)
        4'h0: read_data <= control;
        4'h1: read_data <= status;
        4'h2: read_data <= bytes(trims);
        4'h3: read_data <= h1_codes;
        4'h4: read_data <= bytes(codes);
        4'h5: read_data <= bytes(override_codes);
        4'h6: read_data <= {26'b0, coarse_code};
        4'h7: read_data <= run_lengths;
        4'h8: read_data <= sync_count;
        4'h9: read_data <= class_count[31:0];
        4'ha: read_data <= class_count[63:32];
        4'hb: read_data <= class_count[95:64];
        4'hc: read_data <= class_count[127:96];
        4'hd: read_data <= word_count;
        4'he: read_data <= cdr_control;
        default: read_data <= cdr_status;
      endcase
    end
  end

endmodule
