Sourceprobe conversions after inputs just beyond full scale, on transistors
.include benches/convert.inc

* 1.25 V of either sign, 4% beyond full scale, each followed by an input near zero.
.param vp0=2.125 vn0=0.875 vp1=1.4785 vn1=1.5215 vp2=0.875 vn2=2.125 vp3=1.685 vn3=1.315

.control
set num_threads=1
tran 5n 28.0u
write convert_edges.raw v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done) v(busy) v(c0_in) v(vip_src) v(vin_src) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
.endc
.end
