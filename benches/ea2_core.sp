* napreg bench ea2_core: the drawn second stage alone (signoff/core.toml's row)
* Biased as in the macro by bench fixtures: nb from 5 uA (I_ref) into a
* diode-connected sg13_hv_nmos w=2u l=2u (the bias cell's nb unit); nc from
* I_ref/4 into the bias cell's cascode-gate pair (the 0.5u/1u replica diode
* on a 0.5u/10u triode device with gate nc); en_hv at VIN, enb_hv at 0.
* n1 sits at ea1's n1d level: 10 uA (ea1's side current) into a replica of
* M5 (8 units 5u/2u, ea1's mirror device), so M5 carries ea1's side current;
* the AC input rides on it through VN1. The gate is held at VIN - 0.6 V (1.2 V
* at tt, the pass gate's level near 0.1 mA) by VG, which is the ammeter;
* VOUT (Cc's bottom plate) held at 1.2 V.
* Checks the operating point (nb, nc, d5, the gate's DC current, the stage's
* current from VIN), then prints from one .op and one .ac:
*   ea2_igate_ua   DC current into the held gate (M7 + XMBP - the sink)
*   ea2_ivin_ua    the stage's current from VIN (M6, M7 and the boost group)
*   ea2_gm_us      |i(stage into gate)/v(n1)| at 1 kHz: g_m2 = 2 g_m5
*   ea2_gm_1m_us   the same at 1 MHz (d5's pole)
VVIN vin 0 dc {vdd}
VFIX vfix 0 dc {vdd}
VEN en 0 dc {vdd}
VENB enb 0 dc 0
VOUT vout 0 dc 1.2
IREF vfix nb dc 5u
XMREF nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1
INC vfix nc dc 1.25u
XMNCT nc nc tn 0 sg13_hv_nmos w=0.5u l=1u ng=1
XMNCB tn nc 0 0 sg13_hv_nmos w=0.5u l=10u ng=1
I5R vfix n1r dc 10u
XM5R n1r n1r 0 0 sg13_hv_nmos w=40u l=2u ng=8
VN1 n1 n1r dc 0 ac 1
VG gate 0 dc {vdd - 0.6} ac 0
XEA2 vin 0 en enb nb nc n1 vout gate napreg_ea2
.control
set num_threads=1
save v(nb) v(nc) v(n1) v(xea2.d5) v(vin) i(vvin) i(vg)
op
let nbop = v(nb)
let ncop = v(nc)
let d5op = v(vin) - v(xea2.d5)
* the stage's current into the gate flows on into VG's + terminal: i(vg)
let ig = i(vg)*1e6
let ivin = -i(vvin)*1e6
if nbop < 0.5 | nbop > 1.3
  echo "ERROR: ea2_core: nb at $&nbop V, not a live bias line"
  quit 1
end
if ncop < nbop | ncop > 2
  echo "ERROR: ea2_core: nc at $&ncop V, not a cascode line above nb ($&nbop V)"
  quit 1
end
if d5op < 0.4 | d5op > 1.3
  echo "ERROR: ea2_core: V_SG of M6 $&d5op V: the mirror is off its operating point"
  quit 1
end
if abs(ig) > 10 | ivin < 20 | ivin > 80
  echo "ERROR: ea2_core: gate current $&ig uA, $&ivin uA from VIN: stage off its operating point"
  quit 1
end
echo "ea2_n1_v = $&v(n1)"
echo "ea2_vsg_m6_v = $&d5op"
echo "ea2_igate_ua = $&ig"
echo "ea2_ivin_ua = $&ivin"
ac dec 20 100 10meg
let y = i(vg)/v(n1)
let ymag = abs(y)
let g1k = -1
let g1m = -1
meas ac g1k find ymag at=1k
meas ac g1m find ymag at=1meg
if g1k <= 0 | g1m <= 0
  echo "ERROR: ea2_core: transconductance measures failed"
  quit 1
end
let gm1k = g1k*1e6
let gm1m = g1m*1e6
echo "ea2_gm_us = $&gm1k"
echo "ea2_gm_1m_us = $&gm1m"
.endc
.end
