// Trim decoder: a 4-bit trim code selects one of the auxiliary OTA's sixteen tails, one-hot.
//
// SEL[0] is not a decode of code 0 but the NOR of SEL[15:1], so that any input state
// that leaves the other selects low still gives the auxiliary OTA a tail (design review
// R14). The NOR sits in its own module, which the flow keeps as a level of hierarchy
// (SYNTH_KEEP_MODULES in flow/config.mk), so that synthesis cannot fold it back into a
// decode of the TRIM bits; flow/netlist.py checks that structure in the routed netlist.
module decoder (
  input  logic [3:0]  TRIM,
  output logic [15:0] SEL
);
  logic [15:1] upper;

  always_comb begin
    for (int code = 1; code < 16; code++) begin
      upper[code] = (TRIM == 4'(code));
    end
  end

  decoder_none none (
    .UPPER (upper),
    .NONE  (SEL[0])
  );

  assign SEL[15:1] = upper;
endmodule

// High when none of the other selects is.
module decoder_none (
  input  logic [15:1] UPPER,
  output logic        NONE
);
  assign NONE = ~|UPPER;
endmodule
