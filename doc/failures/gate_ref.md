# gate_ref design failures

**The replica current followed the supply.** The first feed of the replica's DAC diode was a plain `vbn` device whose drain sat at the PMOS mirror's gate, about VDD - 0.6 V, while the bias reference's drain sits near 0.32 V. The replica then carried 199 µA at tt instead of 175 µA, and a pad_rep-gated cascode made it worse, from 151 µA at ss, -40 °C and 1.14 V to 208 µA at ff, -40 °C and 1.26 V. The feed is now cascoded from a diode stacked on the DAC diode, so the feed's drain sits one DAC gate voltage above ground at every supply.

**The pad's lowest level in traffic is below its static level.** The replica's load was first sized for the static low pad (VDD - 0.43 V at 11.2 mA). In a PRBS run through the channel ladder the low pad reaches VDD - 0.49 to 0.50 V after a long run that follows alternating bits, and the main switch's margin in traffic fell to 0.045 V at tt. The replica load now drops 0.49 V at the unit current.

**A fixed gate-drain law starved the DAC when hot.** The first loop set vgh one sense-device gate voltage above pad_rep, with the sense device a stack of switch fingers at low current density. This held the switch margin near 0.1 V but gave it more margin hot than cold, and at ss and 125 °C the DAC kept only 0.02 V at the switch crossings and -0.03 V at the top swing. Both margins depend on the tail's position between the low pad and ground, so the loop now holds the replica's tail at 0.445 of pad_rep through an rppd divider.

**The amplifier could not reach both ends of vgp.** A PMOS-input amplifier could not lift vgp above about 0.6 V, so at ff and 125 °C with 1.26 V the headers stayed on and vgh sat too high (switch margin 0.006 V at the top swing). A five-transistor NMOS-input amplifier, fed through PMOS level shifters, could not pull vgp below 0.36 V at ss and -40 °C, which left vgh 0.15 V below VDD where the devices are slow. The amplifier now mirrors both halves of its pair to vgp, which swings from about 0.05 V to VDD - 0.1 V.

**A loop gain taken at one sense gate read too low.** The replica switch's gate is on vgh, and its drain current moves pad_rep through the DAC unit's output conductance, so a second feedback path passes outside a break at the amplifier's input. A break at only one gate read 11 dB of loop gain at ff and 125 °C. The loop is now broken at every gate on vgh inside the block (`benches/dev/gate_ref.py loop`).
