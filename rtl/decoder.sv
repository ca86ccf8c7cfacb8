// One-hot decoder of the 4-bit trim code onto the auxiliary OTA's sixteen tails.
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

// SEL[0] is the NOR of the other selects, not a decode of code 0, so any input state that
// leaves them low still gives the auxiliary OTA a tail. The flow keeps this module as a level
// of hierarchy, so that synthesis cannot fold it back into a decode of TRIM.
module decoder_none (
  input  logic [15:1] UPPER,
  output logic        NONE
);
  assign NONE = ~|UPPER;
endmodule
