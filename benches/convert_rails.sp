Sourceprobe conversions after inputs at both rails, on transistors
.include benches/convert.inc

* Each pin at a rail, then an in-range input of the other sign within 10% of full scale.
.param vp0={vdd} vn0=0 vp1=0.95 vn1=2.05 vp2=0 vn2={vdd} vp3=2.05 vn3=0.95

.control
set num_threads=1
tran 5n 28.0u
write convert_rails.raw v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done) v(busy) v(c0_in) v(vip_src) v(vin_src) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
.endc
.end
