// PRBS7 (x^7 + x^6 + 1), 32 bits a step in arrival order
module prbs7_generator (
    input  logic [6:0]  state,
    output logic [31:0] bits,
    output logic [6:0]  next_state
);

  // The register holds the last seven bits, newest in bit 0, and each new
  // bit is the XOR of the bits six and seven places back.
  function automatic logic [38:0] advance(input logic [6:0] start);
    logic [6:0]  register;
    logic [31:0] out;
    register = start;
    for (int k = 0; k < 32; k++) begin
      out[k]   = register[6] ^ register[5];
      register = {register[5:0], out[k]};
    end
    advance = {register, out};
  endfunction

  assign {next_state, bits} = advance(state);

endmodule
