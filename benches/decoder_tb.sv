// Self-checking bench of the trim decoder against a reference model.
`timescale 1ns / 1ps
`default_nettype none

module decoder_tb;
  localparam int CODES = 16;
  localparam int SHOWN = 10;

  logic [3:0] trim;
  wire [15:0] sel;
  int checks = 0;
  int failures = 0;

`ifdef POWER_PINS
  wire vdd = 1'b1;
  wire vss = 1'b0;
  decoder dut (.VDD(vdd), .VSS(vss), .TRIM(trim), .SEL(sel));
`else
  decoder dut (.TRIM(trim), .SEL(sel));
`endif

  function automatic logic [15:0] reference(input int code);
    logic [15:0] expected;
    expected = '0;
    for (int tail = 0; tail < CODES; tail++) begin
      expected[tail] = (tail == code);
    end
    return expected;
  endfunction

  task automatic apply(input int code);
    logic [15:0] expected;
    trim = code[3:0];
    #10;
    expected = reference(code);
    checks++;
    if (sel !== expected) begin
      failures++;
      if (failures <= SHOWN) $display("FAIL code %0d: SEL = %b, expected %b", code, sel, expected);
    end
  endtask

  initial begin
    for (int from = 0; from < CODES; from++) begin
      for (int to = 0; to < CODES; to++) begin
        apply(from);
        apply(to);
      end
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

`default_nettype wire
