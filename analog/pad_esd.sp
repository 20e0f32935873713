.subckt pad_esd pad vdd vss

xesd_vdd vdd pad vss diodevdd_2kv ; kit 2 kV diode, pad to vdd
xesd_vss vdd pad vss diodevss_2kv ; kit 2 kV diode, vss to pad

* the kit bondpad model is empty, so the pad metal is an estimate that brings the pad to 200 fF at tt
xcpad pad vss cparasitic c=132.5f ; 80 um bond pad and its stack to the substrate

* the 50 um pad wire to the driver and terminations is carried as its capacitance only, because
* the sign-off netlist reader does not take the kit's Rparasitic, and its 0.5 ohm is 1% of a leg
xcw_wire pad vss cparasitic c=15f ; 50 um of 4 um wide top metal, vias included
.ends pad_esd
