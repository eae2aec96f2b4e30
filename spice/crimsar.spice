.subckt crimsar VINP VINN REFP REFN IBIAS CLK RANGE PD DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3
+ DOUT2 DOUT1 DOUT0 DONE VDD VSS

* SAMPLING SWITCHES
XBOOTP VINP TOPP SAMPLE VDD VSS crimsar_bootstrap
XBOOTN VINN TOPN SAMPLE VDD VSS crimsar_bootstrap

* ARRAYS AND DRIVERS
XDAC TOPP TOPN LTOPP LTOPN PH_B9 PL9 NH_B9 NL9 SH9 PH_B8 PL8 NH_B8 NL8 SH8 PH_B7 PL7 NH_B7 NL7
+ SH7 PH_B6 PL6 NH_B6 NL6 SH6 PH_B5 PL5 NH_B5 NL5 SH5 PH_B4 PL4 NH_B4 NL4 SH4 PH_B3 PL3 NH_B3
+ NL3 SH3 PH_B2 PL2 NH_B2 NL2 SH2 PH_B1 PL1 NH_B1 NL1 SH1 PH_B0 PL0 NH_B0 NL0 SH0 LPH_B LPL LNL
+ LSH LSH_B REFP REFN VDD VSS crimsar_cdac
XDRIVER SHARE9 PUP9 NUP9 SHARE8 PUP8 NUP8 SHARE7 PUP7 NUP7 SHARE6 PUP6 NUP6 SHARE5 PUP5 NUP5
+ SHARE4 PUP4 NUP4 SHARE3 PUP3 NUP3 SHARE2 PUP2 NUP2 SHARE1 PUP1 NUP1 SHARE0 PUP0 NUP0 LSHORT
+ LPUP LPDN LNDN PH_B9 PL9 NH_B9 NL9 SH9 PH_B8 PL8 NH_B8 NL8 SH8 PH_B7 PL7 NH_B7 NL7 SH7 PH_B6
+ PL6 NH_B6 NL6 SH6 PH_B5 PL5 NH_B5 NL5 SH5 PH_B4 PL4 NH_B4 NL4 SH4 PH_B3 PL3 NH_B3 NL3 SH3
+ PH_B2 PL2 NH_B2 NL2 SH2 PH_B1 PL1 NH_B1 NL1 SH1 PH_B0 PL0 NH_B0 NL0 SH0 LPH_B LPL LNL LSH
+ LSH_B VDD VSS crimsar_dac_driver

* COMPARATOR AND BIAS
XCOMP TOPP TOPN STROBE SAMPLE RANGE VBN DEC VDD VSS crimsar_comparator
XBIAS IBIAS RANGE PD VBN VDD VSS crimsar_bias

* LOGIC
XSAR CLK PD DEC SAMPLE STROBE SHARE9 PUP9 NUP9 SHARE8 PUP8 NUP8 SHARE7 PUP7 NUP7 SHARE6 PUP6
+ NUP6 SHARE5 PUP5 NUP5 SHARE4 PUP4 NUP4 SHARE3 PUP3 NUP3 SHARE2 PUP2 NUP2 SHARE1 PUP1 NUP1
+ SHARE0 PUP0 NUP0 LSHORT LPUP LPDN LNDN DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1
+ DOUT0 DONE VDD VSS crimsar_sar

* POWER-DOWN CLAMPS
* The top plates have no DC path while the sampling switches are off, so they are tied to VSS
* in power-down. Off, each clamp leaks 0.43 pA at 1.05 V and adds 0.2 fF at ff_hot.
XMCLAMPP TOPP PD VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; hv and long for the least leakage
XMCLAMPN TOPN PD VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REFERENCE DECOUPLING
* Eight 40 um squares give about 20 pF, so the MSB step's 0.2 pC moves REFP by about 10 mV.
* REFP to REFN recovers through both 50 Ohm sources in series, a 1.9 ns time constant.
XCREF0 REFP REFN cap_cmim w=40u l=40u
XCREF1 REFP REFN cap_cmim w=40u l=40u
XCREF2 REFP REFN cap_cmim w=40u l=40u
XCREF3 REFP REFN cap_cmim w=40u l=40u
XCREF4 REFP REFN cap_cmim w=40u l=40u
XCREF5 REFP REFN cap_cmim w=40u l=40u
XCREF6 REFP REFN cap_cmim w=40u l=40u
XCREF7 REFP REFN cap_cmim w=40u l=40u

* WIRE LOADS
* The arrays are extracted. These are the routes between the blocks, which are not drawn.
XCWTOPP TOPP VSS cparasitic c=10f ; array pin to the switch and the comparator
XCWTOPN TOPN VSS cparasitic c=10f
XCWREFP REFP VSS cparasitic c=60f ; reference line along the array
XCWREFN REFN VSS cparasitic c=60f
XCWSAMPLE SAMPLE VSS cparasitic c=15f ; to both switches and the comparator
XCWSTROBE STROBE VSS cparasitic c=10f
XCWDEC DEC VSS cparasitic c=10f
XCWVBN VBN VSS cparasitic c=10f
XCWPD PD VSS cparasitic c=20f ; to the bias, the logic and the clamps
.ends crimsar
