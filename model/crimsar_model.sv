// The crimsar converter, its logic as RTL and its analog blocks as real-number models.
module crimsar_model (
  input  logic       CLK,
  input  logic       PD,
  input  real        VIN,                  // differential input at the nominal sampling instant, V
  input  real        VIN_SLOPE,            // its time derivative, V/s
  output logic [9:0] DOUT,
  output logic       DONE
);

  logic       sample;
  logic       strobe;
  logic       dec;
  logic [9:0] share;
  logic [9:0] pup;
  logic [9:0] nup;

  // The LSB top nodes act through the group weights, so their controls end here.
  logic       lshort;
  logic       lpup;
  logic       lpdn;
  logic       lndn;

  crimsar_sar sar (
    .CLK    (CLK),
    .PD     (PD),
    .DEC    (dec),
    .SAMPLE (sample),
    .STROBE (strobe),
    .SHARE  (share),
    .PUP    (pup),
    .NUP    (nup),
    .LSHORT (lshort),
    .LPUP   (lpup),
    .LPDN   (lpdn),
    .LNDN   (lndn),
    .DOUT   (DOUT),
    .DONE   (DONE)
  );

  crimsar_frontend frontend (
    .SAMPLE    (sample),
    .STROBE    (strobe),
    .SHARE     (share),
    .PUP       (pup),
    .NUP       (nup),
    .VIN       (VIN),
    .VIN_SLOPE (VIN_SLOPE),
    .DEC       (dec)
  );

endmodule
