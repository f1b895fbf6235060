* settling of every filter OTA in the whole circuit after a full-range release

* vin sits at the bottom of the range and every OTA output starts at the top, so in the
* first periods each stage sees a full-range step at its input. Upstream stages that move in
* the same phase drive their neighbours as in operation (ota3 into ota5 through c23).

.include benches/include/levels.spice
.include benches/include/sources.spice
.model test_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl"]

* input held low, test path held in reset
vvin vin_source 0 0.35
rvin vin_source vin 1k
vrst rst_n 0 0
vsclk sclk 0 0
vsdi sdi 0 0
vsle sle 0 0

* rest charges with every output at the top of the range
.ic v(xdut.xfilter.pre)=0.35 v(xdut.buf)=0.35
+ v(xdut.n1)=0.75 v(xdut.n2)=0.75 v(xdut.n3)=0.75 v(xdut.n4)=0.75 v(vout)=0.75
+ v(xdut.xfilter.xs1.sum)={vgnd} v(xdut.xfilter.xs2.suma)={vgnd} v(xdut.xfilter.xs2.sumb)={vgnd}
+ v(xdut.xfilter.xs3.suma)={vgnd} v(xdut.xfilter.xs3.sumb)={vgnd}

.save v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(vout) v(xdut.p1) v(xdut.p2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1e-7 abstol=1e-13
tran 0.2n 6.5u 0 1n
let ota1 = v(xdut.n1)
let ota2 = v(xdut.n2)
let ota3 = v(xdut.n3)
let ota4 = v(xdut.n4)
let ota5 = v(vout)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
wrdata settle.txt ota1 ota2 ota3 ota4 ota5 p1 p2
.endc
.end
