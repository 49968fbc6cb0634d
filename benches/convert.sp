Sourceprobe four DC conversions on transistors
.include benches/converter.inc

* Four back-to-back conversions. Conversion n samples from 1.3 + 6.6 n us to 1.5 + 6.6 n us, and
* the input steps half-way through the conversion before it. Two inputs lie within 10% of full scale.
.param in0=1.1 in1=-1.1 in2=0.37 in3=-0.043
vip_src vip_src 0 pwl(0 0 0.4u {1.5+in0/2} 4.6u {1.5+in0/2} 4.61u {1.5+in1/2} 11.2u {1.5+in1/2}
+ 11.21u {1.5+in2/2} 17.8u {1.5+in2/2} 17.81u {1.5+in3/2})
vin_src vin_src 0 pwl(0 0 0.4u {1.5-in0/2} 4.6u {1.5-in0/2} 4.61u {1.5-in1/2} 11.2u {1.5-in1/2}
+ 11.21u {1.5-in2/2} 17.8u {1.5-in2/2} 17.81u {1.5-in3/2})

* CONTROLS
vrst rst_n 0 pwl(0 0 0.85u 0 0.852u {dvdd})
vstart start 0 pwl(0 0 1.15u 0 1.152u {dvdd})
vtm1 tm1 0 0
vtm0 tm0 0 0

.option gminsteps=0 srcsteps=0 reltol=1e-3
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(done) v(busy) v(c0_in) v(vip_src) v(vin_src) v(avdd) v(dvdd) i(vavdd) i(vdvdd)

.control
set num_threads=1
tran 5n 28.0u
write convert.raw v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(done) v(busy) v(c0_in) v(vip_src) v(vin_src) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
.endc
.end
