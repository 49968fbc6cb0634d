Sourceprobe shorted-input offset on transistors
.param c2_scale=1
.include benches/converter.inc

* One shorted-input conversion, stopped after five cycles while every decision is still 0.
vip_src vip_src 0 1.5
vin_src vin_src 0 1.5
vrst rst_n 0 pwl(0 0 450n 0 452n {dvdd})
vstart start 0 pwl(0 0 750n 0 752n {dvdd} 1.0u {dvdd} 1.002u 0)
vtm1 tm1 0 0
vtm0 tm0 0 {dvdd}

.option gminsteps=0 srcsteps=0 reltol=1e-5
.save v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)

.control
set num_threads=1
tran 0.5n 3.8u
write offset.raw v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)
.endc
.end
