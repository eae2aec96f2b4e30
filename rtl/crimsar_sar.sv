// Sequencer and successive-approximation register of the crimsar converter.
module crimsar_sar (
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

  // CLOCK GATE
  // The enable is latched while CLK is low, so PD can never cut a clock pulse short.
  logic enable_latched;
  logic gated_clock;

  always_latch begin
    if (!CLK) enable_latched = !PD;
  end

  assign gated_clock = CLK & enable_latched;

  // RESET SYNCHRONIZER
  logic [1:0] release_sync;
  logic       run;                         // low while PD or its release is in flight

  always_ff @(posedge gated_clock or posedge PD) begin
    if (PD) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};
  end

  assign run = release_sync[1];

  // STATE
  // A 16-state Johnson counter. Bit k is high in states k+1 to k+8. Every state window
  // below is a two-input decode of bits that change one at a time, so a window never
  // glitches. A window gated by the clock would, because the clock edge arrives before
  // the counter moves, so the half-cycle LSB short is retimed by a falling-edge flip-flop.
  logic [7:0] johnson;
  logic       awake;                       // low during the 16 wake cycles

  always_ff @(posedge gated_clock or negedge run) begin
    if (!run) johnson <= 8'b0;
    else      johnson <= {johnson[6:0], ~johnson[7]};
  end

  logic state_15;
  logic state_14;
  logic park_window;                       // states 15 and 0
  logic states_1_to_2;
  logic track_window;                      // states 0 to 3
  logic bit_window;                        // states 4 to 13

  assign state_15      = johnson[7] & ~johnson[6];
  assign state_14      = johnson[6] & ~johnson[5];
  assign park_window   = ~johnson[6] & ~johnson[0];
  assign states_1_to_2 = johnson[0] & ~johnson[2];
  assign track_window  = ~johnson[3] & ~johnson[7];
  assign bit_window    = johnson[3] | johnson[5];

  always_ff @(posedge gated_clock or negedge run) begin
    if (!run)          awake <= 1'b0;
    else if (state_15) awake <= 1'b1;
  end

  logic converting;
  logic waking;
  logic park;                              // plates held in the park pattern

  assign converting = run & awake;
  assign waking     = run & ~awake;
  assign park       = ~converting | park_window;

  // DECISIONS
  // Decision g is taken at the rising edge that ends state 13-g. Its flip-flop
  // drives the result bit and group g from state 14-g to state 15.
  logic [9:0] decision;
  logic [9:0] capture;
  logic [9:1] group_set;

  assign capture[9] = johnson[3] & ~johnson[4];   // state 4
  assign capture[8] = johnson[4] & ~johnson[5];   // state 5
  assign capture[7] = johnson[5] & ~johnson[6];   // state 6
  assign capture[6] = johnson[6] & ~johnson[7];   // state 7
  assign capture[5] = johnson[7] &  johnson[0];   // state 8
  assign capture[4] = johnson[1] & ~johnson[0];   // state 9
  assign capture[3] = johnson[2] & ~johnson[1];   // state 10
  assign capture[2] = johnson[3] & ~johnson[2];   // state 11
  assign capture[1] = johnson[4] & ~johnson[3];   // state 12
  assign capture[0] = johnson[5] & ~johnson[4];   // state 13

  assign group_set[9] = johnson[4] | johnson[7];  // states 5 to 15
  assign group_set[8] = johnson[5] | johnson[7];  // states 6 to 15
  assign group_set[7] = johnson[6] | johnson[7];  // states 7 to 15
  assign group_set[6] = johnson[7];               // states 8 to 15
  assign group_set[5] = johnson[7] & ~johnson[0]; // states 9 to 15
  assign group_set[4] = johnson[7] & ~johnson[1]; // states 10 to 15
  assign group_set[3] = johnson[7] & ~johnson[2]; // states 11 to 15
  assign group_set[2] = johnson[7] & ~johnson[3]; // states 12 to 15
  assign group_set[1] = johnson[7] & ~johnson[4]; // states 13 to 15

  always_ff @(posedge gated_clock or negedge run) begin
    if (!run) decision <= 10'b0;
    else if (awake) begin
      for (int g = 0; g < 10; g++)
        if (capture[g]) decision[g] <= DEC;
    end
  end

  // COMPARATOR AND SAMPLING SWITCH
  assign SAMPLE = run & (~awake | track_window);
  assign STROBE = converting & bit_window & ~gated_clock;

  // BOTTOM PLATES
  // A P plate goes to REFP on PUP and otherwise to REFN, likewise an N plate on NUP.
  // In power-down, the wake and states 15 and 0 every pair is driven to the park pattern:
  // group 9 with its P plate at REFN, groups 8 to 0 with their P plates at REFP. Against the
  // shared levels the pattern moves each top plate by about 1 mV, so PD may reset the logic
  // in any state without pushing a floating top plate past a rail. Every pair is
  // complementary, so the share in state 1 still gives the middle level. The sampling
  // switches stay off in state 15 while the last code gives way to the pattern.
  localparam logic [9:0] PARK_P = 10'b01_1111_1111;

  always_comb begin
    for (int g = 1; g < 10; g++) begin
      SHARE[g] = converting & ~park_window & ~group_set[g];
      PUP[g]   = park ? PARK_P[g] : group_set[g] & ~decision[g];
      NUP[g]   = park ? ~PARK_P[g] : group_set[g] & decision[g];
    end
    SHARE[0] = converting & ~park_window;
    PUP[0]   = park;
    NUP[0]   = 1'b0;
  end

  // LSB TOP NODES
  // LTOPP is held at REFP and LTOPN at REFN with the park pattern. The short opens at the
  // falling edge inside state 3, half a cycle before the sampling switches open. The
  // retimed copy is high from the falling edge inside state 1 to the one inside state 3,
  // so it overlaps the window's end.
  logic short_extension;

  always_ff @(negedge gated_clock or negedge run) begin
    if (!run) short_extension <= 1'b0;
    else      short_extension <= states_1_to_2;
  end

  assign LSHORT = converting & (states_1_to_2 | short_extension);
  assign LPUP   = park;
  assign LPDN   = 1'b0;
  assign LNDN   = park;

  // RESULT
  // DOUT latches are open while DONE is high, when every decision is final.
  assign DONE = converting & state_14;

  always_latch begin
    if (!run)      DOUT = 10'b0;
    else if (DONE) DOUT = decision;
  end

endmodule
