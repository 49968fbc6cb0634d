Sourceprobe shorted-input offset on transistors
.param c2_scale=1
.include benches/converter.inc

* One shorted-input conversion, stopped after five cycles while every decision is still 0.
vip_src vip_src 0 pwl(0 0 1u 1.5)
vin_src vin_src 0 pwl(0 0 1u 1.5)
vrst rst_n 0 pwl(0 0 2.45u 0 2.452u {dvdd})
vstart start 0 pwl(0 0 2.75u 0 2.752u {dvdd} 3.0u {dvdd} 3.002u 0)
vtm1 tm1 0 0
vtm0 tm0 0 pwl(0 0 1u {dvdd})

.option gminsteps=0 srcsteps=0 reltol=1e-5
.save v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)

.control
set num_threads=1
tran 0.5n 5.8u
write offset.raw v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)
.endc
.end
