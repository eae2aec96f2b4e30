// Reset test of the SAR logic: output bits that are unknown after PD at power-up.
`ifndef DUT
`define DUT crimsar_sar
`endif

module crimsar_sar_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real PERIOD_NS = 62.5;
  localparam int  REPORTED = 20;

  // DEVICE UNDER TEST
  logic       CLK;
  logic       PD;
  logic       DEC = 1'b0;
  logic       SAMPLE;
  logic       STROBE;
  logic [9:0] SHARE;
  logic [9:0] PUP;
  logic [9:0] NUP;
  logic       LSHORT;
  logic       LPUP;
  logic       LPDN;
  logic       LNDN;
  logic [9:0] DOUT;
  logic       DONE;

  `DUT sar (
    .CLK    (CLK),
    .PD     (PD),
    .DEC    (DEC),
    .SAMPLE (SAMPLE),
    .STROBE (STROBE),
    .SHARE  (SHARE),
    .PUP    (PUP),
    .NUP    (NUP),
    .LSHORT (LSHORT),
    .LPUP   (LPUP),
    .LPDN   (LPDN),
    .LNDN   (LNDN),
    .DOUT   (DOUT),
    .DONE   (DONE)
  );

  // UNKNOWN OUTPUTS
  wire [46:0] outputs = {SAMPLE, STROBE, SHARE, PUP, NUP, LSHORT, LPUP, LPDN, LNDN, DOUT, DONE};

  bit counting = 1'b0;
  int unknowns = 0;
  int edges_checked = 0;
  int changes_checked = 0;
  int reports = 0;

  task automatic count(string moment);
    int bits;
    bits = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) bits++;
    if (bits > 0) begin
      unknowns += bits;
      reports++;
      if (reports <= REPORTED)
        $display({"UNKNOWN %0d output bits at %s, %.3f ns, PD %b: SAMPLE %b STROBE %b SHARE %b PUP %b NUP %b ",
                  "LSHORT %b LPUP %b LPDN %b LNDN %b DOUT %b DONE %b"}, bits, moment, $realtime, PD, SAMPLE, STROBE,
                 SHARE, PUP, NUP, LSHORT, LPUP, LPDN, LNDN, DOUT, DONE);
    end
  endtask

  always @(CLK)
    if (CLK === 1'b0 || CLK === 1'b1) begin
      counting = 1'b1;
      edges_checked++;
      count("a clock edge");
    end

  always @(outputs)
    if (counting) begin
      changes_checked++;
      count("an output change");
    end

  // COMPARATOR
  // A known pseudo-random decision at every falling clock edge, so no unknown comes from outside.
  bit [15:0] lfsr = 16'hace1;

  always @(negedge CLK)
    if (CLK === 1'b0) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      DEC = lfsr[0];
    end

  // RUN
  // The clock starts unknown and from an odd phase while PD is already high.
  initial begin
    PD  = 1'b1;
    CLK = 1'bx;
    #17.0;
    fork
      forever begin
        CLK = 1'b1;
        #(PERIOD_NS / 2.0) CLK = 1'b0;
        #(PERIOD_NS / 2.0);
      end
    join_none

    // release while CLK is high, three conversions after the wake
    repeat (4) @(posedge CLK);
    #(0.3 * PERIOD_NS) PD = 1'b0;
    repeat (2 + 16 + 3 * 16 + 5) @(posedge CLK);

    // PD with the clock low, then release with the clock low
    #(0.6 * PERIOD_NS) PD = 1'b1;
    repeat (3) @(posedge CLK);
    #(0.7 * PERIOD_NS) PD = 1'b0;
    repeat (2 + 16 + 2 * 16 + 3) @(posedge CLK);

    #(0.25 * PERIOD_NS) PD = 1'b1;
    repeat (3) @(posedge CLK);

    $display("reset test checked %0d clock edges and %0d output changes", edges_checked, changes_checked);
    $display("reset test unknowns = %0d", unknowns);
    $finish;
  end

endmodule
