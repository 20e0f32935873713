aligner clock load: the charge that tap_align's ck1 and ck1b pins take over one edge
* ck1 and ck1b are driven by sources with 30 ps edges; the data inputs change once each so
* that the flops' outputs move as in traffic. The charge over each edge, divided by the
* supply, is the linear capacitance that stands in for the aligner on ck1 and ck1b in the
* benches that run clk_sharp without the serializer (blocks, drawn edge, clock).
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 0.5n 30p 30p 0.47n 1n)
vck1b ck1b 0 pulse({vdd} 0 0.5n 30p 30p 0.47n 1n)
vev even 0 pwl(0 0 2.2n 0 2.23n {vdd})
vod odd 0 pwl(0 {vdd} 3.2n {vdd} 3.23n 0)
xa even odd ck1 ck1b pa pan pb pbn ma man mb mbn qa qan qb qbn vdd 0 tap_align

.csparam supply={vdd}

.control
tran 1p 6n
let q1 = integ(-i(vck1))
let q1b = integ(-i(vck1b))
meas tran q1_before find q1 at=4.4n
meas tran q1_after find q1 at=4.6n
meas tran q1b_before find q1b at=4.4n
meas tran q1b_after find q1b at=4.6n
let c_ck1_ff = 1e15 * (q1_after - q1_before) / supply
let c_ck1b_ff = 1e15 * (q1b_before - q1b_after) / supply
print c_ck1_ff c_ck1b_ff
.endc
.end
