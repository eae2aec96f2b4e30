// Vector ports around the synthesized SAR logic, whose netlist splits every bus into bits.
module crimsar_sar_gates (
  input  logic       CLK,
  input  logic       PD,
  input  logic       DEC,
  output logic       SAMPLE,
  output logic       STROBE,
  output logic [9:0] SHARE,
  output logic [9:0] PUP,
  output logic [9:0] NUP,
  output logic       LSHORT,
  output logic       LPUP,
  output logic       LPDN,
  output logic       LNDN,
  output logic [9:0] DOUT,
  output logic       DONE
);

  crimsar_sar gates (
    .CLK (CLK), .PD (PD), .DEC (DEC), .SAMPLE (SAMPLE), .STROBE (STROBE),
    .\SHARE[0] (SHARE[0]), .\SHARE[1] (SHARE[1]), .\SHARE[2] (SHARE[2]), .\SHARE[3] (SHARE[3]), .\SHARE[4] (SHARE[4]),
    .\SHARE[5] (SHARE[5]), .\SHARE[6] (SHARE[6]), .\SHARE[7] (SHARE[7]), .\SHARE[8] (SHARE[8]), .\SHARE[9] (SHARE[9]),
    .\PUP[0] (PUP[0]), .\PUP[1] (PUP[1]), .\PUP[2] (PUP[2]), .\PUP[3] (PUP[3]), .\PUP[4] (PUP[4]),
    .\PUP[5] (PUP[5]), .\PUP[6] (PUP[6]), .\PUP[7] (PUP[7]), .\PUP[8] (PUP[8]), .\PUP[9] (PUP[9]),
    .\NUP[0] (NUP[0]), .\NUP[1] (NUP[1]), .\NUP[2] (NUP[2]), .\NUP[3] (NUP[3]), .\NUP[4] (NUP[4]),
    .\NUP[5] (NUP[5]), .\NUP[6] (NUP[6]), .\NUP[7] (NUP[7]), .\NUP[8] (NUP[8]), .\NUP[9] (NUP[9]),
    .LSHORT (LSHORT), .LPUP (LPUP), .LPDN (LPDN), .LNDN (LNDN),
    .\DOUT[0] (DOUT[0]), .\DOUT[1] (DOUT[1]), .\DOUT[2] (DOUT[2]), .\DOUT[3] (DOUT[3]), .\DOUT[4] (DOUT[4]),
    .\DOUT[5] (DOUT[5]), .\DOUT[6] (DOUT[6]), .\DOUT[7] (DOUT[7]), .\DOUT[8] (DOUT[8]), .\DOUT[9] (DOUT[9]),
    .DONE (DONE)
  );

endmodule
