.subckt crimsar_bias IBIAS RANGE PD VBN VDD VSS

* POWER-DOWN
XMPDN pd_b PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives two small gates
XMPDP pd_b PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPASS IBIAS pd_b VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; under 1 mV of drop at 1 uA
XMSINK IBIAS PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the pin below 1 mV in power-down
XMOFF VBN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; only the VBN wire to discharge

* MIRROR DIODE
XMDIODE VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one tail unit, weak inversion at 1 uA

* SLOW RANGE
XMRANGE VBN RANGE slow VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; negligible drop at 1 uA
XMSLOW slow VBN VSS VSS sg13_lv_nmos w=28u l=1u ng=7 as=9.52p ad=9.52p ps=56.68u pd=56.68u ; seven more units, eight to one by area

* WIRE LOADS
XCWIRE VBN VSS cparasitic c=10f
.ends crimsar_bias
