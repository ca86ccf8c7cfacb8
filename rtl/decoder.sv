// One-hot decoders of the two trim codes onto the auxiliary OTA's tail and DC arrays.
module decoder (
  input  logic [3:0]  TRIM,
  input  logic [3:0]  DCTRIM,
  output logic [15:0] SEL,
  output logic [15:0] DSEL
);
  localparam int MATCHED = 8;  // code of the main OTA's DC array

  logic [15:1] upper;
  logic [14:0] others;  // DSEL without DSEL[8], in bit order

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
  always_comb begin
    for (int index = 0; index < 15; index++) begin
      others[index] = (DCTRIM == 4'(index < MATCHED ? index : index + 1));
    end
  end

  decoder_matched matched (
    .OTHERS  (others),
    .MATCHED (DSEL[MATCHED])
  );

  assign DSEL[15:MATCHED + 1] = others[14:MATCHED];
  assign DSEL[MATCHED - 1:0] = others[MATCHED - 1:0];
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

// DSEL[8] is the NOR of the other fifteen DC selects for the same reason. An input state that
// leaves them low falls back to code 8, which the main OTA's DC array is tied to, so the two DC
// arrays still match. The flow keeps this module as well.
module decoder_matched (
  input  logic [14:0] OTHERS,
  output logic        MATCHED
);
  assign MATCHED = ~|OTHERS;
endmodule
