Sourceprobe shorted-input offset on transistors
.include benches/converter.inc

* One shorted-input conversion, stopped after five cycles while every decision is still 0.
vip_src vip_src 0 pwl(0 0 0.4u 1.5)
vin_src vin_src 0 pwl(0 0 0.4u 1.5)
vrst rst_n 0 pwl(0 0 0.85u 0 0.852u {dvdd})
vstart start 0 pwl(0 0 1.15u 0 1.152u {dvdd} 1.4u {dvdd} 1.402u 0)
vtm1 tm1 0 0
vtm0 tm0 0 pwl(0 0 0.4u {dvdd})

* At reltol=2e-3 one seed in five stopped with a time step too small at a comparator strobe.
.option gminsteps=0 srcsteps=0 reltol=1e-3
.save v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)

.control
set num_threads=1
tran 5n 4.2u
write offset.raw v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)
.endc
.end
