* napreg bench ffc_core: the drawn FFC alone (signoff/core.toml's row)
* nb is biased as the macro's bias line does it, by a bench fixture: 5 uA
* (I_ref) into a diode-connected sg13_hv_nmos w=2u l=2u, the bias cell's
* nb unit. VIN from {vdd} with ac 1; fb held at 0.6 V (its level in the
* macro) by VFB, which is the ammeter. Checks the operating point (nb, gp,
* d3 inside their rails), then prints from one .op and one .ac:
*   i_fb_dc_na          the FFC's DC current into fb (C_o blocks it: ~0)
*   ffc_y_100k_ns       |i(FFC into fb)/v(vin)| at 100 kHz
*   ffc_phase_100k_deg  its phase (antiphase to v_in: near +-180 deg)
*   ffc_y_1m_ns         the same at 1 MHz
VVIN vin 0 dc {vdd} ac 1
IREF 0 nb dc 5u
XMREF nb nb 0 0 sg13_hv_nmos w=2u l=2u ng=1
XFFC vin 0 nb fb napreg_ffc
VFB fb 0 dc 0.6 ac 0
.control
set num_threads=1
save v(nb) v(xffc.gp) v(xffc.d3) v(vin) i(vfb)
op
let nbop = v(nb)
let gpop = v(vin) - v(xffc.gp)
let d3op = v(xffc.d3)
if nbop < 0.3 | nbop > 1.2
  echo "ERROR: ffc_core: nb at $&nbop V, not a live bias line"
  quit 1
end
if gpop < 0.3 | gpop > 1.2 | d3op < 0.3 | d3op > 1.2
  echo "ERROR: ffc_core: operating point off (V_SG of Mp1 $&gpop V, d3 $&d3op V)"
  quit 1
end
* the FFC's current into fb flows on into VFB's + terminal: i(vfb)
let i_fb_dc_na = i(vfb)*1e9
echo "i_fb_dc_na = $&i_fb_dc_na"
echo "ffc_vsg_mp1_v = $&gpop"
echo "ffc_d3_v = $&d3op"
ac dec 20 10k 10meg
let y = i(vfb)/v(vin)
let ymag = abs(y)
let yph = 180/pi*cph(y)
let y100k = -1
let y1m = -1
let ph100k = -999
meas ac y100k find ymag at=100k
meas ac y1m find ymag at=1meg
meas ac ph100k find yph at=100k
if y100k <= 0 | y1m <= 0 | ph100k < -998
  echo "ERROR: ffc_core: injection measures failed"
  quit 1
end
let g100k = y100k*1e9
let g1m = y1m*1e9
echo "ffc_y_100k_ns = $&g100k"
echo "ffc_phase_100k_deg = $&ph100k"
echo "ffc_y_1m_ns = $&g1m"
.endc
.end
