* Four back-to-back conversions, for decks that set the pin voltages vp0 to vp3 and vn0 to vn3.
* Conversion n samples from 1.3 + 6.6 n us to 1.5 + 6.6 n us, and the input steps half-way through
* the conversion before it.
.include benches/converter.inc

vip_src vip_src 0 pwl(0 0 0.4u {vp0} 4.6u {vp0} 4.61u {vp1} 11.2u {vp1} 11.21u {vp2} 17.8u {vp2} 17.81u {vp3})
vin_src vin_src 0 pwl(0 0 0.4u {vn0} 4.6u {vn0} 4.61u {vn1} 11.2u {vn1} 11.21u {vn2} 17.8u {vn2} 17.81u {vn3})

* CONTROLS
vrst rst_n 0 pwl(0 0 0.85u 0 0.852u {dvdd})
vstart start 0 pwl(0 0 1.15u 0 1.152u {dvdd})
vtm1 tm1 0 0
vtm0 tm0 0 0

.option gminsteps=0 srcsteps=0 reltol=1e-3
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(done) v(busy) v(c0_in) v(vip_src) v(vin_src) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
