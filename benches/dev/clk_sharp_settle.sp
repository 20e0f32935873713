clk_sharp settling from a static bench clock
.include header.spice
.include stdcells.spice
.include cells.spice
.include $ROOT/benches/dev/clk_chain_bench.sp

.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
alterparam fromstatic=1
reset
tran 0.5p 40n 0 2p
wrdata settle.txt v(lastp) v(lastn) v(ck1) v(ck1b) v(sharpp) v(sharpn)
.endc
.end
