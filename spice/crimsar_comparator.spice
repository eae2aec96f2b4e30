.subckt crimsar_comparator_preamp INP INN SAMPLE RANGE VBN OUTP OUTN VDD VSS

* INPUT PAIR
XMINP OUTN INP tail VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion at 4 uA, small gate for a straight array transfer
XMINN OUTP INN tail VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTAIL tail VBN VSS VSS sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; eight bias units, saturated at 60 mV

* LOADS
XRFASTN OUTN midn VSS rhigh w=0.5u l=23u b=0 ; 75 kOhm, 0.3 V drop at 4 uA
XRFASTP OUTP midp VSS rhigh w=0.5u l=23u b=0
XRSLOWN midn VDD VSS rhigh w=0.5u l=20u b=7 ; 530 kOhm, seven fast loads for the slow tail
XRSLOWP midp VDD VSS rhigh w=0.5u l=20u b=7
XMBYPN midn RANGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a few kOhm beside 75 kOhm
XMBYPP midp RANGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BANDWIDTH
XCOUTN OUTN VSS cap_cmim w=4.5u l=4.5u ; 30 fF narrows the noise band, 5 ns at ss_cold
XCOUTP OUTP VSS cap_cmim w=4.5u l=4.5u

* OUTPUT SHORT
XMSAMPN sample_b SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives two small gates
XMSAMPP sample_b SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSHORTN OUTP SAMPLE OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 30 mV left with the pair fully steered
XMSHORTP OUTP sample_b OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
XCWINP INP VSS cparasitic c=5f
XCWINN INN VSS cparasitic c=5f
XCWTAIL tail VSS cparasitic c=3f
XCWOUTP OUTP VSS cparasitic c=5f
XCWOUTN OUTN VSS cparasitic c=5f
.ends crimsar_comparator_preamp

.subckt crimsar_comparator_latch INP INN STROBE SET RESET VDD VSS

* INPUT PAIR AND CLOCK
XMINP xa INP ltail VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; longer than minimum for offset, small for kickback
XMINN xb INN ltail VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCLK ltail STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the pair, so the pair sets the current

* REGENERATION
XMCNA qa qb xa VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; regeneration within 0.5 ns at tt
XMCNB qb qa xb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCPA qa qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCPB qb qa VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET
XMRQA qa STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; recharges a few fF well inside half a cycle
XMRQB qb STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXA xa STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXB xb STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT INVERTERS
* The hold latch loads its two inputs unequally in each stored state, so it is kept off qa and qb.
* A low switching point keeps both outputs low while qa and qb fall together.
XMSETN SET qa VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u ; four times the PMOS for a low threshold
XMSETP SET qa VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMRESN RESET qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMRESP RESET qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* WIRE LOADS
XCWQA qa VSS cparasitic c=2f
XCWQB qb VSS cparasitic c=2f
.ends crimsar_comparator_latch

.subckt crimsar_comparator_hold SET RESET SAMPLE DEC VDD VSS

* NOR LATCH
* SAMPLE clears DEC while tracking, so the latch never starts from its metastable operating point.
XMQP1 q1 RESET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked PMOS at twice the NMOS
XMQP2 q2 SAMPLE q1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQP3 q qn q2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN1 q RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, only the driver gate to flip
XMQN2 q SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQN3 q qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQBP1 qn1 SET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQBP2 qn q qn1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQBN1 qn SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQBN2 qn q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT DRIVER
XMDECN DEC qn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 30 fF of flip-flop and wire in 0.2 ns
XMDECP DEC qn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
XCWDEC DEC VSS cparasitic c=5f
.ends crimsar_comparator_hold

.subckt crimsar_comparator INP INN STROBE SAMPLE RANGE VBN DEC VDD VSS
XPREAMP INP INN SAMPLE RANGE VBN outp outn VDD VSS crimsar_comparator_preamp
XLATCH outp outn STROBE set reset VDD VSS crimsar_comparator_latch
XHOLD set reset SAMPLE DEC VDD VSS crimsar_comparator_hold
.ends crimsar_comparator
