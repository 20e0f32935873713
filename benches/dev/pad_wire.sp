pad wire resistance against the termination code
.include header.spice
.include $ROOT/analog/term.sp
.include $ROOT/analog/pad_esd.sp

vsup vdd 0 {vdd}
vgnd vss 0 0

* each pad held 0.3 V below vdd, the leg current read at the pad and at the block
vpad_w pad_w vss {vdd-0.3}
xwire_p pad_w core_p Rparasitic r=0.5
xwire_n pad_w core_n Rparasitic r=0.5
vpad_d core_d vss {vdd-0.3}
xterm_w t5 t4 t3 t2 t1 t0 core_p core_n vdd vss term
xterm_d t5 t4 t3 t2 t1 t0 core_d core_d vdd vss term
xpad pad_w vdd vss pad_esd

vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.csparam supply={vdd}

.control
foreach code 20 22 24 26 28 30 32 34 36 38 40
  let bit = (floor($code/32) - 2*floor($code/64))*supply
  alter vt5 dc = $&bit
  let bit = (floor($code/16) - 2*floor($code/32))*supply
  alter vt4 dc = $&bit
  let bit = (floor($code/8) - 2*floor($code/16))*supply
  alter vt3 dc = $&bit
  let bit = (floor($code/4) - 2*floor($code/8))*supply
  alter vt2 dc = $&bit
  let bit = (floor($code/2) - 2*floor($code/4))*supply
  alter vt1 dc = $&bit
  let bit = (floor($code/1) - 2*floor($code/2))*supply
  alter vt0 dc = $&bit
  op
  let leg_with_wire = 0.3/abs(i(vpad_w)/2)
  let leg_without = 0.3/abs(i(vpad_d)/2)
  echo "code $code leg_with_wire_ohm = $&leg_with_wire leg_without_ohm = $&leg_without"
end
.endc
.end
