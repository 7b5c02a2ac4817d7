* napreg_ea: the error amplifier: wires ea1 (with Cm and the soft start) and
* ea2 (with Cc). Only wiring: every device lives in the two drawn leaves.
* Included by spice/napreg.sp (a parent cell, so not listed to signoff).
* n1 is ea1's output; n1e2 is ea2's input. napreg ties them together; they
* are two ports so that the stability bench can break the loop there.
* ssr resets the soft start (high: reset): napreg_vdet's output, high while
* EN is low or VREF is absent, so the ramp starts when both are there.
.subckt napreg_ea vin vss en_hv enb_hv ssr pb nb nc fb vref vout gate n1 n1e2
X1 vin vss enb_hv ssr pb fb vref vout n1 napreg_ea1
X2 vin vss en_hv enb_hv nb nc n1e2 vout gate napreg_ea2
.ends napreg_ea
