// Sampling switches, capacitor arrays and comparator of crimsar as real-number equations.
module crimsar_frontend (
  input  logic       SAMPLE,
  input  logic       STROBE,
  input  logic [9:0] SHARE,
  input  logic [9:0] PUP,
  input  logic [9:0] NUP,
  input  real        VIN,                  // differential input at the nominal sampling instant, V
  input  real        VIN_SLOPE,            // its time derivative, V/s
  output logic       DEC
);

  localparam real LSB_V = 2.0 / 1024;

  // PARAMETERS
  // Written by the bench before PD falls
  real weight [9:0];                       // group steps, LSB
  real charge_slope;                       // held charge, LSB of the weights per LSB held
  real charge_bend_lsb;
  real charge_bend_v;
  real charge_cube_per_v3;                 // LSB of the weights per V^3 held
  real offset_v;
  real comparator_noise_v;                 // rms
  real ktc_noise_v;                        // rms
  real sample_offset_v;
  real sample_gain;
  real aperture_s;
  real delay_per_v_s;
  real delay_per_v2_s;
  real square_per_v;
  real cube_per_v2;
  bit  noise_on;
  int  noise_state;                        // seed of the one noise stream, advanced by every draw

  // NOISE
  function automatic real gaussian(real rms);
    if (!noise_on) return 0.0;
    return $dist_normal(noise_state, 0, 1000000) / 1.0e6 * rms;
  endfunction

  // SAMPLING
  // A fall out of X at reset is no hold, so the previous level is tracked instead of using
  // negedge. The pulse of zero width on SAMPLE where the wake ends does hold, and the real fall
  // four cycles later replaces that value.
  real  held_v;
  real  delay_s;
  logic sample_previous;

  always @(SAMPLE) begin
    if (sample_previous === 1'b1 && SAMPLE === 1'b0) begin
      delay_s = aperture_s + delay_per_v_s * VIN + delay_per_v2_s * VIN * VIN;
      held_v  = sample_offset_v + sample_gain * (VIN + delay_s * VIN_SLOPE)
              + square_per_v * VIN * VIN + cube_per_v2 * VIN * VIN * VIN
              + gaussian(ktc_noise_v);     // kT/C
    end
    sample_previous = SAMPLE;
  end

  // ARRAYS
  // The held plates take charge_lsb() of the weights to balance. Its bend is the gate charge of
  // the preamp's input pair, which steers with the held differential, and its cubic term the
  // rest of the plates' voltage dependence. Every pair is shared at the hold. Afterwards group g
  // adds nothing while shared, +weight[g] with its P plate at REFP and its N plate at REFN, and
  // -weight[g] the other way round. The dummy group 0 never moves in a conversion. The sum runs
  // in LSB from group 9 down, in the order of sar_code() in scripts/weight_codes.py, so that both
  // round alike at a transition.
  function automatic real charge_lsb(real held);
    return charge_slope * (held / LSB_V) + charge_bend_lsb * $tanh(held / charge_bend_v)
         + charge_cube_per_v3 * held * held * held;
  endfunction

  function automatic real residue_lsb();
    real residue = charge_lsb(held_v);
    for (int g = 9; g >= 1; g--) begin
      if (!SHARE[g] && PUP[g] && !NUP[g])      residue += weight[g];
      else if (!SHARE[g] && NUP[g] && !PUP[g]) residue -= weight[g];
    end
    return residue;
  endfunction

  // COMPARATOR
  // Devices are silent in a transient, so the comparator's noise is a seeded stand-in, a fresh
  // Gaussian draw at every strobe whose rms is the comparator's .noise estimate.
  initial DEC = 1'b0;

  always @(posedge STROBE) begin
    if (STROBE === 1'b1)
      DEC <= residue_lsb() + (offset_v + gaussian(comparator_noise_v)) / LSB_V >= 0.0;
  end

endmodule
