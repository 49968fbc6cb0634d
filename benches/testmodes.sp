Sourceprobe test modes on transistors
.include benches/converter.inc

* Shorted input, plus half reference and minus half reference, back to back. The mode is read at
* each start edge (1.3, 7.9 and 14.5 us), so it steps half-way through the conversion before.
vip_src vip_src 0 pwl(0 0 0.4u 1.5)
vin_src vin_src 0 pwl(0 0 0.4u 1.5)
vrst rst_n 0 pwl(0 0 0.85u 0 0.852u {dvdd})
vstart start 0 pwl(0 0 1.15u 0 1.152u {dvdd})
vtm1 tm1 0 pwl(0 0 4.6u 0 4.602u {dvdd})
vtm0 tm0 0 pwl(0 0 0.4u {dvdd} 4.6u {dvdd} 4.602u 0 11.2u 0 11.202u {dvdd})

* reltol=2e-3 stopped an offset seed at a comparator strobe, so this deck keeps 1e-3 too.
.option gminsteps=0 srcsteps=0 reltol=1e-3
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(done) v(busy) v(c0_cm) v(c0_tap_pos) v(c0_tap_neg)

.control
set num_threads=1
tran 5n 21.3u
write testmodes.raw v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done) v(busy) v(c0_cm) v(c0_tap_pos) v(c0_tap_neg)
.endc
.end
