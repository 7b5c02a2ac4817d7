* napreg_div: output divider, VOUT -> fb = VOUT/2 and the power-good tap.
* 38 equal rppd units (w=1u l=12u, about 3.16 kohm each at typical, 120 kohm in all):
*   vss .. fb     : 19 units  (R_f2 = 60 kohm)  -> fb    = 19/38 VOUT = 0.500 VOUT
*   fb  .. pgtap  :  1 unit                      -> pgtap = 20/38 VOUT = 0.526 VOUT
*   pgtap .. vout : 18 units  (R_f1 = 60 kohm with the tap unit)
* Why: 10 uA at 1.2 V (budget 10 uA); equal units in one string so the ratio
* depends on matching alone (ratio error <= 0.3 %); w=1u keeps the units
* well above the kit's narrow-width spread while the string stays about
* 38 x 13 um. pgtap = 0.6 V (VREF) when VOUT is at 95 % of 1.2 V. Two shorted
* dummies at each end (bodies on vss) keep the end units' etch like the rest.
* The rppd body terminal (bn) goes to vss (substrate).
.subckt napreg_div vout vss fb pgtap
XRB1 vss b1 vss rppd w=1u l=12u b=0
XRB2 b1 b2 vss rppd w=1u l=12u b=0
XRB3 b2 b3 vss rppd w=1u l=12u b=0
XRB4 b3 b4 vss rppd w=1u l=12u b=0
XRB5 b4 b5 vss rppd w=1u l=12u b=0
XRB6 b5 b6 vss rppd w=1u l=12u b=0
XRB7 b6 b7 vss rppd w=1u l=12u b=0
XRB8 b7 b8 vss rppd w=1u l=12u b=0
XRB9 b8 b9 vss rppd w=1u l=12u b=0
XRB10 b9 b10 vss rppd w=1u l=12u b=0
XRB11 b10 b11 vss rppd w=1u l=12u b=0
XRB12 b11 b12 vss rppd w=1u l=12u b=0
XRB13 b12 b13 vss rppd w=1u l=12u b=0
XRB14 b13 b14 vss rppd w=1u l=12u b=0
XRB15 b14 b15 vss rppd w=1u l=12u b=0
XRB16 b15 b16 vss rppd w=1u l=12u b=0
XRB17 b16 b17 vss rppd w=1u l=12u b=0
XRB18 b17 b18 vss rppd w=1u l=12u b=0
XRB19 b18 fb vss rppd w=1u l=12u b=0
XRT1 fb pgtap vss rppd w=1u l=12u b=0
XRU1 pgtap t1 vss rppd w=1u l=12u b=0
XRU2 t1 t2 vss rppd w=1u l=12u b=0
XRU3 t2 t3 vss rppd w=1u l=12u b=0
XRU4 t3 t4 vss rppd w=1u l=12u b=0
XRU5 t4 t5 vss rppd w=1u l=12u b=0
XRU6 t5 t6 vss rppd w=1u l=12u b=0
XRU7 t6 t7 vss rppd w=1u l=12u b=0
XRU8 t7 t8 vss rppd w=1u l=12u b=0
XRU9 t8 t9 vss rppd w=1u l=12u b=0
XRU10 t9 t10 vss rppd w=1u l=12u b=0
XRU11 t10 t11 vss rppd w=1u l=12u b=0
XRU12 t11 t12 vss rppd w=1u l=12u b=0
XRU13 t12 t13 vss rppd w=1u l=12u b=0
XRU14 t13 t14 vss rppd w=1u l=12u b=0
XRU15 t14 t15 vss rppd w=1u l=12u b=0
XRU16 t15 t16 vss rppd w=1u l=12u b=0
XRU17 t16 t17 vss rppd w=1u l=12u b=0
XRU18 t17 vout vss rppd w=1u l=12u b=0
* dummies: two at each end of the string, both terminals on vss
XRD1 vss vss vss rppd w=1u l=12u b=0
XRD2 vss vss vss rppd w=1u l=12u b=0
XRD3 vss vss vss rppd w=1u l=12u b=0
XRD4 vss vss vss rppd w=1u l=12u b=0
.ends napreg_div
