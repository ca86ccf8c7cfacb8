// Decoders of the two trim codes onto the auxiliary OTA's tail array (one-hot) and DC array (thermometer).
module decoder (
  input  logic [3:0]  TRIM,
  input  logic [4:0]  DCTRIM,
  output logic [15:0] SEL,
  output logic [30:0] DSEL
);
  logic [15:1] upper;

  // TAIL ARRAY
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

  // DC ARRAY
  // Code k switches in units 0 to k-1. Each unit only adds to the DC supply gain, so the array is
  // monotonic whatever the mismatch, and a step from one code to the next moves a single select.
  always_comb begin
    for (int unit = 0; unit < 31; unit++) begin
      DSEL[unit] = (DCTRIM > 5'(unit));
    end
  end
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
