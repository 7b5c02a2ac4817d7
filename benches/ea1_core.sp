* napreg bench ea1_core: the drawn first stage alone (signoff/core.toml's row)
* Biased as in the macro: pb from a bench fixture, 5 uA (I_ref) out of a
* diode-connected sg13_hv_pmos w=4u l=2u from VIN (the bias cell's pb unit);
* enb_hv and ssr low (enabled, soft start released); ss from its own source
* (XMSI's charge current into CSS, held by the clamp XMCL); VOUT, the Cm
* bottom plate, held at 1.2 V; VREF 0.6 V. n1 is loaded by a stand-in for
* ea2's input: its input device (sg13_hv_nmos 20u/1u ng=4) with its PMOS
* diode (4u/1u) from VIN, as in napreg_ea2.
* DC point: a bench servo sets fb so that n1 sits at the stand-in's level in
* the macro, the V_GS of that device at 10 uA (ea2's 20 uA sink through its
* 1:2 mirror), read from a replica diode; the servo reaches fb through
* 1 MH (open from 1 Hz up) and the AC input through 1 F.
* Checks the operating point (pb, ss clamped above VREF, n1 on its level,
* the tail current), then prints from one .op and one .ac:
*   ea1_vos_mv      fb - VREF at that point (systematic input offset)
*   ea1_ivin_ua     ea1's own current from VIN (tail and soft-start source;
*                   the fixtures draw from VFIX, at the same voltage)
*   ea1_gain_db     |v(n1)/v(fb)| at 1 Hz: the stage's DC gain into Cm
*   ea1_fu_mhz      where |v(n1)/v(fb)| falls to 1: g_m1 over (Cm + n1's load)
*   ea1_fp_khz      its dominant pole (-3 dB)
VVIN vin 0 dc {vdd}
VFIX vfix 0 dc {vdd}
IREF pb 0 dc 5u
XMREF pb pb vfix vfix sg13_hv_pmos w=4u l=2u ng=1
VENB enb 0 dc 0
VSSR ssr 0 dc 0
VREF vref 0 dc 0.6
VOUT vout 0 dc 1.2
XEA1 vin 0 enb ssr pb fb vref vout n1 napreg_ea1
* ea2's input stand-in on n1 and the replica of its level
XM5S d5s n1 0 0 sg13_hv_nmos w=20u l=1u ng=4
XM6S d5s d5s vfix vfix sg13_hv_pmos w=4u l=1u ng=1
I5R vfix n1t dc 10u
XM5R n1t n1t 0 0 sg13_hv_nmos w=20u l=1u ng=4
* servo (DC only): fb = VREF + 1000 (n1t - n1), bounded to +-0.2 V
BFB fbs vref v = 0.2*tanh(5000*(v(n1t) - v(n1)))
.nodeset v(fb)=0.6 v(n1)=0.7
LFB fbs fb 1meg
CFB fb fbac 1
VAC fbac 0 dc 0 ac 1
.control
set num_threads=1
save v(pb) v(fb) v(vref) v(n1) v(n1t) v(xea1.ss) v(xea1.cs) v(xea1.n1d) v(vin) i(vvin)
op
let pbop = v(vin) - v(pb)
let ssm = v(xea1.ss) - v(vref)
let n1err = v(n1) - v(n1t)
let csop = v(xea1.cs)
if pbop < 0.5 | pbop > 1.4
  echo "ERROR: ea1_core: pb at V_SG $&pbop V, not a live bias line"
  quit 1
end
if ssm < 0.2
  echo "ERROR: ea1_core: ss only $&ssm V above VREF: the soft start has not ended"
  quit 1
end
if abs(n1err) > 2m
  echo "ERROR: ea1_core: the servo left n1 $&n1err V off its level"
  quit 1
end
let ivin = -i(vvin)*1e6
if csop < 0.8 | csop > v(vin) - 0.2 | ivin < 15 | ivin > 30
  echo "ERROR: ea1_core: tail off its operating point (cs $&csop V, $&ivin uA from VIN)"
  quit 1
end
let vos = (v(fb) - v(vref))*1e3
echo "ea1_vos_mv = $&vos"
echo "ea1_ivin_ua = $&ivin"
echo "ea1_n1_v = $&v(n1)"
echo "ea1_n1d_v = $&v(xea1.n1d)"
echo "ea1_cs_v = $&csop"
echo "ea1_ss_v = $&v(xea1.ss)"
ac dec 20 1 100meg
let h = v(n1)/v(fb)
let hmag = abs(h)
let hdb = db(h)
let a0 = -1
let fu = -1
let fp = -1
meas ac a0 find hdb at=1
let a3 = a0 - 3
meas ac fu when hmag=1 fall=1
meas ac fp when hdb=a3 fall=1
if a0 < 0 | fu <= 0 | fp <= 0
  echo "ERROR: ea1_core: gain measures failed"
  quit 1
end
let fumhz = fu/1e6
let fpkhz = fp/1e3
echo "ea1_gain_db = $&a0"
echo "ea1_fu_mhz = $&fumhz"
echo "ea1_fp_khz = $&fpkhz"
.endc
.end
