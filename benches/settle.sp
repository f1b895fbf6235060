* settling of every filter OTA in the whole circuit, full-range input step up and back

.include benches/include/levels.spice
.include benches/include/sources.spice
.model test_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl"]

* input, 0.35 V to 0.75 V at 3.1 us and back at 46.1 us
* The way back comes after 32.5 us of running clock, while ota5 still rings. That gives ota2,
* ota4 and ota5 larger steps than a step from rest and keeps every output inside 0.28 to 0.82 V.
vvin vin_source 0 pwl(0 0.35 3.1u 0.35 3.102u 0.75 46.1u 0.75 46.102u 0.35)
rvin vin_source vin 1k

* clock holds
* Phase 2 is held for the first 1.5 us while the test path is switched on. The phase 2 that
* holds each input edge lasts 10.5 us, so the prefilter has settled to a few tens of uV before
* the next phase even with the slow corner's 1.2 us, ota1 takes its largest step from a still
* input and no OTA follows the input inside a judged phase. Phases 1 and 2 at the end are held
* 1.5 us to show each output's drift. A switch ties clk to a rail of its own only while the
* clock source sits at that level, so every edge still comes from the source.
shigh clk hold_rail hold_high 0 clock_hold
slow clk 0 hold_low 0 clock_hold
vhold_rail hold_rail 0 {vdd}
vhold_high hold_high 0 pwl(0 0 77.75u 0 77.751u 1 78.75u 1 78.751u 0)
vhold_low hold_low 0 pwl(0 1 1.25u 1 1.251u 0 3.25u 0 3.251u 1 13.25u 1 13.251u 0
+ 46.25u 0 46.251u 1 56.25u 1 56.251u 0 79.25u 0 79.251u 1 80.25u 1 80.251u 0)
.model clock_hold sw vt=0.5 vh=0.2 ron=0.1 roff=1e12

* test register
* Code 1000 (test path on, no node) is loaded at 10 MHz in the held phase 2 at the start, so the
* test buffer wakes before the first judged phase. The codes that select ota1 to ota5 at 13.5,
* 20.5, 28.0, 31.5 and 36.0 us, and no node from 42.0 us, take their sclk edges on clock edges,
* because an sdi, sclk or sle edge in the middle of a phase puts a spike of about 40 uV on every
* OTA output. Each code passes through no node first, so a mux gate opens or closes only where
* a phase begins.
vrst rst_source 0 pwl(0 0 20n 0 22n {vdd})
rrst rst_source rst_n 50
vsdi sdi_source 0 pwl(0 0 30n 0 32n {vdd} 130n {vdd} 132n 0 0.52u 0
+ 0.522u {vdd} 1.02u {vdd} 1.022u 0 2.02u 0 2.022u {vdd} 2.52u {vdd}
+ 2.522u 0 17.52u 0 17.522u {vdd} 18.02u {vdd} 18.022u 0 18.52u 0
+ 18.522u {vdd} 19.02u {vdd} 19.022u 0 25.02u 0 25.022u {vdd} 25.52u {vdd}
+ 25.522u 0 26.02u 0 26.022u {vdd} 27.02u {vdd} 27.022u 0 28.52u 0
+ 28.522u {vdd} 29.52u {vdd} 29.522u 0 33.02u 0 33.022u {vdd} 34.02u {vdd}
+ 34.022u 0 34.52u 0 34.522u {vdd} 35.02u {vdd} 35.022u 0 39.52u 0
+ 39.522u {vdd} 40.02u {vdd} 40.022u 0)
rsdi sdi_source sdi 50
vsclk sclk_source 0 pwl(0 0 50n 0 52n {vdd} 100n {vdd} 102n 0 150n 0
+ 152n {vdd} 200n {vdd} 202n 0 250n 0 252n {vdd} 300n {vdd}
+ 302n 0 350n 0 352n {vdd} 400n {vdd} 402n 0 450n 0
+ 452n {vdd} 500n {vdd} 502n 0 550n 0 552n {vdd} 600n {vdd}
+ 602n 0 1u 0 1.002u {vdd} 1.05u {vdd} 1.052u 0 1.5u 0
+ 1.502u {vdd} 1.55u {vdd} 1.552u 0 2u 0 2.002u {vdd} 2.05u {vdd}
+ 2.052u 0 2.5u 0 2.502u {vdd} 2.55u {vdd} 2.552u 0 3u 0
+ 3.002u {vdd} 3.05u {vdd} 3.052u 0 13.5u 0 13.502u {vdd} 13.55u {vdd}
+ 13.552u 0 18u 0 18.002u {vdd} 18.05u {vdd} 18.052u 0 18.5u 0
+ 18.502u {vdd} 18.55u {vdd} 18.552u 0 19u 0 19.002u {vdd} 19.05u {vdd}
+ 19.052u 0 19.5u 0 19.502u {vdd} 19.55u {vdd} 19.552u 0 20u 0
+ 20.002u {vdd} 20.05u {vdd} 20.052u 0 20.5u 0 20.502u {vdd} 20.55u {vdd}
+ 20.552u 0 25.5u 0 25.502u {vdd} 25.55u {vdd} 25.552u 0 26u 0
+ 26.002u {vdd} 26.05u {vdd} 26.052u 0 26.5u 0 26.502u {vdd} 26.55u {vdd}
+ 26.552u 0 27u 0 27.002u {vdd} 27.05u {vdd} 27.052u 0 27.5u 0
+ 27.502u {vdd} 27.55u {vdd} 27.552u 0 28u 0 28.002u {vdd} 28.05u {vdd}
+ 28.052u 0 29u 0 29.002u {vdd} 29.05u {vdd} 29.052u 0 29.5u 0
+ 29.502u {vdd} 29.55u {vdd} 29.552u 0 30u 0 30.002u {vdd} 30.05u {vdd}
+ 30.052u 0 30.5u 0 30.502u {vdd} 30.55u {vdd} 30.552u 0 31u 0
+ 31.002u {vdd} 31.05u {vdd} 31.052u 0 31.5u 0 31.502u {vdd} 31.55u {vdd}
+ 31.552u 0 33.5u 0 33.502u {vdd} 33.55u {vdd} 33.552u 0 34u 0
+ 34.002u {vdd} 34.05u {vdd} 34.052u 0 34.5u 0 34.502u {vdd} 34.55u {vdd}
+ 34.552u 0 35u 0 35.002u {vdd} 35.05u {vdd} 35.052u 0 35.5u 0
+ 35.502u {vdd} 35.55u {vdd} 35.552u 0 36u 0 36.002u {vdd} 36.05u {vdd}
+ 36.052u 0 40u 0 40.002u {vdd} 40.05u {vdd} 40.052u 0 40.5u 0
+ 40.502u {vdd} 40.55u {vdd} 40.552u 0 41u 0 41.002u {vdd} 41.05u {vdd}
+ 41.052u 0 41.5u 0 41.502u {vdd} 41.55u {vdd} 41.552u 0 42u 0
+ 42.002u {vdd} 42.05u {vdd} 42.052u 0 42.5u 0 42.502u {vdd} 42.55u {vdd}
+ 42.552u 0)
rsclk sclk_source sclk 50
vsle sle_source 0 pwl(0 0 0.42u 0 0.422u {vdd} 0.65u {vdd} 0.652u 0 2.51u 0
+ 2.512u {vdd} 13.52u {vdd} 13.522u 0 19.51u 0 19.512u {vdd} 20.52u {vdd}
+ 20.522u 0 27.01u 0 27.012u {vdd} 28.02u {vdd} 28.022u 0 30.51u 0
+ 30.512u {vdd} 31.52u {vdd} 31.522u 0 35.01u 0 35.012u {vdd} 36.02u {vdd}
+ 36.022u 0 41.51u 0 41.512u {vdd} 42.52u {vdd} 42.522u 0)
rsle sle_source sle 50

* DC state at the end of phase 2 for vin 0.35 V, both plates of every unswitched capacitor
.ic v(xdut.xfilter.pre)=0.35 v(xdut.buf)=0.35
+ v(xdut.n1)=0.75 v(xdut.n2)=0.75 v(xdut.n3)=0.35 v(xdut.n4)=0.49711 v(vout)=0.75
+ v(xdut.xfilter.xs1.sum)={vgnd} v(xdut.xfilter.xs2.suma)={vgnd} v(xdut.xfilter.xs2.sumb)={vgnd}
+ v(xdut.xfilter.xs3.suma)={vgnd} v(xdut.xfilter.xs3.sumb)={vgnd}

* A 100 GOhm shunt on every node lets the stepping methods find the operating point that the
* .ic lines ask for. Without it the drawn biquad's netlist, and the schematic too, failed every
* stepping method at some corners and the transient fallback left ota1 near 0.93 V. The value
* that converges turns on the matrix order, see the note on the whole-circuit operating point.
.option xtrtol=7 reltol=1e-4 vntol=1e-7 abstol=1e-13 rshunt=1e11

.save v(vin_source) v(xdut.buf) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(vout)
+ v(xdut.p1) v(xdut.p2) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 80.52u 0 5n
let vin = v(vin_source)
let buf = v(xdut.buf)
let ota1 = v(xdut.n1)
let ota2 = v(xdut.n2)
let ota3 = v(xdut.n3)
let ota4 = v(xdut.n4)
let ota5 = v(vout)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let mux1 = v(xdut.s1)
let mux2 = v(xdut.s2)
let mux3 = v(xdut.s3)
let mux4 = v(xdut.s4)
let mux5 = v(xdut.s5)
wrdata settle.txt vin buf ota1 ota2 ota3 ota4 ota5 p1 p2 mux1 mux2 mux3 mux4 mux5
.endc
.end
