.subckt crimsar_bootstrap VIN VOUT SAMPLE VDD VSS

* MAIN SWITCH
XMSW VOUT gate VIN well sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u          ; about 0.8 kOhm at ss_cold, shared drain on VOUT
XMBOT bottom gate VIN well sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; moves the boost bottom plate to VIN within a few ns
XMWIN well gate VIN well sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; well capacitance is small

* ISOLATED WELL
XISO well VDD VSS isolbox w=16u l=10u                                                                  ; holds the three VIN devices
XMWOFF well park VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; well discharge within 2 ns

* BOOST CAPACITOR
XCB boost bottom cap_cmim w=28u l=28u                                                                  ; 1.18 pF keeps VG - VIN above 0.92 VDD
XMCHG boost gate VDD boost sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; recharges in the hold window
XMCB bottom park VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; bottom plate to VSS within 5 ns

* GATE DRIVE
XMGP gate pgate boost boost sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          ; gate rises in under 1 ns
XMPGUP pgate gate boost boost sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; weak, loses to XMPGDN at the start of tracking
XMPGDN pgate SAMPLE bottom VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; outruns XMPGUP at the start of tracking
XMGOFF gate sample_b VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; must overcome XMGP until XMPGUP turns it off

* SAMPLE INVERTER
XMSBN sample_b SAMPLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives XMGOFF only
XMSBP sample_b SAMPLE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; drives XMGOFF only

* PARK DELAY
* The bottom plate and the well are parked only once the gate is low. Parking them
* while the switches still conduct would pull VIN through its source resistance at the sampling instant.
XMLOWP gate_low gate VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; strong pull-up puts the trip point low
XMLOWN gate_low gate VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; weak pull-down puts the trip point low
XMD1N gate_low_b gate_low VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum delay stage
XMD1P gate_low_b gate_low VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum delay stage
XMD2N park gate_low_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives both parking NMOS
XMD2P park gate_low_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; drives both parking NMOS

* WIRE LOADS
XCWGATE gate VSS cparasitic c=5f
XCWBOOST boost VSS cparasitic c=8f                                                                     ; includes the n-well of the boosted PMOS
XCWOUT VOUT VSS cparasitic c=5f
XCWWELL well VSS cparasitic c=2f
.ends crimsar_bootstrap
