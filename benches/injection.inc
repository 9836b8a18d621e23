* Picoamp nodes: ngspice's default gmin of 1e-12 S across every junction is about 1 pA,
* the size of the Krummenacher currents, so every bench that includes this file runs at 1e-15.
* There some operating points need more than the default 100 iterations of a gmin step.
.option gmin=1e-15 itl1=1000

* injection capacitor of every bench, about 10 fF at tt, driven from inj_src through 50 Ohm
rinj inj_src inj_c 50
xcinj inj_c in sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* identical copy, measured as the charge of a 1 V ramp from 0.2 to 1.2 us
vcm cm_a 0 pwl(0 0 0.2u 0 1.2u 1)
xcm cm_a cm_b sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vcms cm_b 0 0
