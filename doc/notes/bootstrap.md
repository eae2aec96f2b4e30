# Bootstrapped sampling switch

crimsar_bootstrap is a gate-bootstrapped NMOS switch with one boost capacitor, one per side. It connects VIN to the array top plate (VOUT) while SAMPLE is high. While holding, the boost capacitor is charged to VDD with its bottom plate at VSS. When SAMPLE rises, the capacitor is placed between VIN and the switch gate, so the gate sits about 0.93 VDD above the input over the whole input range.

Every device that the boosted gate, the boost node or the PMOS gate node reaches is sg13_hv. The only lv devices are the SAMPLE inverter, the two delay inverters and the two parking NMOS, which never see more than VDD.

## Ports

| Port | Function |
|---|---|
| VIN | input, 0.05 to 1.05 V |
| VOUT | array top plate |
| SAMPLE | high = track, stdcell logic level |
| VDD, VSS | supply |

## Devices

| Instance | Device | Size | Function |
|---|---|---|---|
| XMSW | hv NMOS | 10 um / 0.45 um, 2 fingers | main switch, drain shared on VOUT |
| XMBOT | hv NMOS | 4 um / 0.45 um | puts the boost bottom plate on VIN |
| XMWIN | hv NMOS | 1 um / 0.45 um | ties the isolated well to VIN while tracking |
| XISO | isolbox | 16 um x 10 um | p-well of the three devices above, NWell at VDD |
| XCB | cap_cmim | 28 um x 28 um, 1.18 pF | boost capacitor |
| XMCHG | hv PMOS | 2 um / 0.4 um | recharges the boost capacitor from VDD |
| XMGP, XMPGUP, XMPGDN | hv PMOS, PMOS, NMOS | 3, 1, 2 um | connect the boost node to the gate while tracking |
| XMGOFF | hv NMOS | 4 um / 0.45 um | pulls the gate to VSS |
| XMCB, XMWOFF | lv NMOS | 2 um, 1 um | park the boost bottom plate and the well at VSS |

The well and the boost bottom plate are parked only after the gate has fallen. An hv inverter with a low trip point senses the gate, and two lv inverters delay its output (park). If either were parked while the switches still conduct, the parking NMOS would pull current from VIN through the 50 Ohm source right at the sampling instant. In simulation, park rises about 1 ns after the gate has reached VSS.

The well follows VIN through XMWIN while the gate is high, so the main switch and XMBOT have no body effect and their threshold does not depend on the input. The drain junction of XMSW on VOUT sees the well return to VSS after the sample is taken. That junction is kept small (shared drain of two fingers) because the charge it couples into the top plate depends on the held voltage.

## Results

All figures come from the schematic (kit models, estimated wire loads). The sample testbench drives both switches with a 2 Vpp differential sine at 31/64 of 1 MS/s through 50 Ohm per side and loads them with crimsar_cdac (every group shared to mid level while tracking, as in a conversion) and 30 fF per side for the comparator input. The held differential top-plate voltage is read 10 ns after SAMPLE falls, and scripts/sfdr.py computes the SFDR of the 64 samples.

| Corner | sample.sfdr_db | Largest spur |
|---|---|---|
| tt | 110.65 | bin 27 |
| ss_cold | 110.70 | bin 2 |
| ff_hot | 92.96 | bin 29 (third harmonic) |

The bootstrap_dc testbench holds the inputs at DC and prints VG - VIN at the end of the second tracking window. The time constant is taken at 1.05 V from the decay of a 97 mV step between 10 mV and 1 mV of error, and includes the 50 Ohm source.

| Corner | VG - VIN at 0.05 V | at 0.55 V | at 1.05 V | Lowest (VG - VIN)/VDD | Time constant |
|---|---|---|---|---|---|
| tt | 1.148 V | 1.137 V | 1.126 V | 0.938 | 0.83 ns |
| ss_cold | 1.043 V | 1.032 V | 1.021 V | 0.946 | 1.16 ns |
| ff_hot | 1.250 V | 1.238 V | 1.226 V | 0.928 | 0.69 ns |

The lowest ratio of 0.928 means the boost capacitor is at least 12.9 times the boosted load, including the charge lost to it while the gate rises.

## Design failures

Operating point of the sample testbench. The first run stopped in the operating point with every node at NaN. The top plates float while the switch is open, and each unit's 55 mOhm series resistor ties its internal node to the floating plate, so the matrix is singular. The top plates start at the common mode with .ic, which only sets the state before the first tracking window.

Boost ratio at ff_hot. With a 24 um x 24 um boost capacitor the lowest (VG - VIN)/VDD was 0.905 at ff_hot, which is below the 10/11 that a tenfold boost capacitor gives. The bcs capacitors are 10 % smaller, and more charge is lost at 85 C. The capacitor was enlarged to 28 um x 28 um, which gives 0.928.

## Body tie check

To see that the testbench detects the distortion that the isolated well removes, it was run at ss_cold with plain ngspice on a copy of the netlist, with the bodies tied to VSS.

| Change | sample.sfdr_db at ss_cold |
|---|---|
| none | 110.70 |
| XMBOT body at VSS | 110.38 |
| XMSW and XMBOT bodies at VSS | 67.30 |

XMBOT alone at VSS costs little in this design, because its 4 um width and the large boost capacitor still bring the bottom plate to VIN within the tracking window.
