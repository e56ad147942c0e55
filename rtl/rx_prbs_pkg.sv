// PRBS7 and PRBS31 arithmetic on 32-bit words
package rx_prbs_pkg;

  // A word's bit 0 is its earliest bit, and history[30] is the bit just before it.

  // Each slice below needs only bits that are already known, so the recurrence runs a slice at
  // a time instead of a bit at a time.
  function automatic logic [31:0] prbs_next(input logic [30:0] history, input logic prbs31);
    logic [62:0] stream;
    stream = {32'b0, history};
    if (prbs31) begin
      stream[58:31] = stream[27:0] ^ stream[30:3];
      stream[62:59] = stream[31:28] ^ stream[34:31];
    end else begin
      stream[36:31] = stream[29:24] ^ stream[30:25];
      stream[42:37] = stream[35:30] ^ stream[36:31];
      stream[48:43] = stream[41:36] ^ stream[42:37];
      stream[54:49] = stream[47:42] ^ stream[48:43];
      stream[60:55] = stream[53:48] ^ stream[54:49];
      stream[62:61] = stream[55:54] ^ stream[56:55];
    end
    return stream[62:31];
  endfunction

  function automatic logic [31:0] self_sync_errors(input logic [31:0] word,
                                                   input logic [30:0] history,
                                                   input logic prbs31);
    logic [62:0] stream;
    stream = {word, history};
    if (prbs31) return stream[62:31] ^ stream[34:3] ^ stream[31:0];
    return stream[62:31] ^ stream[56:25] ^ stream[55:24];
  endfunction

  function automatic logic [5:0] popcount(input logic [31:0] bits);
    return 6'($countones(bits));
  endfunction

  function automatic logic [4:0] count16(input logic [15:0] bits);
    return 5'($countones(bits));
  endfunction

  // Bits of one phase, even phase at word bits 0, 2, 4 and so on
  function automatic logic [15:0] phase_bits(input logic [31:0] word, input logic odd);
    if (odd) return {word[31], word[29], word[27], word[25], word[23], word[21], word[19],
                     word[17], word[15], word[13], word[11], word[9], word[7], word[5], word[3],
                     word[1]};
    return {word[30], word[28], word[26], word[24], word[22], word[20], word[18], word[16],
            word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0]};
  endfunction

  // 7-bit two's complement code from a wider signed sum
  function automatic logic [6:0] saturate(input logic signed [9:0] value);
    if (value > 10'sd63) return 7'h3f;
    if (value < -10'sd64) return 7'h40;
    return value[6:0];
  endfunction

endpackage
