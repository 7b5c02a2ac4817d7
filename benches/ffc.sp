* napreg ffc: the FFC transconductor alone, with its bias cell and EN shifter (block bench)
* The FFC's output drives a 0.6 V source (fb's level; VFB is the ammeter).
* From a transient after EN (the bias cell starts), the DC current into fb;
* then, with a checked .op (EN made constant high first: a failed .op falls
* back to a transient op that would use PWL t=0 values), two AC runs:
*   run 1, VIN ac 1: g_ffc(f) = i(fb)/v(vin); the FFC's own contribution to
*          VOUT/VIN estimated as g_ffc (R_f1 || R_f2)/beta = g_ffc x 60 kohm
*          (the divider's nominal 30 kohm and beta = 1/2)
*   run 2, VFB ac 1: the output admittance: r_of2 = 1/Re(Y) at 10 kHz and
*          the output node's capacitance Im(Y)/w at 1 MHz
.param ten=1u
.include env.inc
VVIN vin 0 dc {vdd} ac 0
XLS en vddd vin 0 en_hv enb_hv napreg_ls
XBIAS vin 0 en_hv enb_hv pb nb nc pc napreg_bias
XFFC vin 0 en_hv enb_hv pb nb nc pc fb napreg_ffc
VFB fb 0 dc 0.6 ac 0
* the bias lines' load in the regulator: the other blocks' unit gates
CPB pb vin 0.5p
CNB nb 0 0.5p
.control
set num_threads=1
save v(nb) i(vfb) v(vddd)
tran 5n 10u
meas tran idc avg i(vfb) from=8u to=10u
meas tran nbt find v(nb) at=9u
if nbt < 0.3
  echo "ERROR: ffc: the bias cell did not start (nb $&nbt V)"
  quit 1
end
* each figure is printed in the plot its measures live in
let i_dc_na = -idc*1e9
echo "i_fb_dc_na = $&i_dc_na"
save all
let ven_hi = v(vddd)[0]
alter @ven[pwl] = [ 0 $&ven_hi 1 $&ven_hi ]
op
let nbop = v(nb)
if nbop < 0.3
  echo "ERROR: ffc: operating point with the bias off (nb $&nbop V)"
  quit 1
end
alter @vvin[acmag] = 1
ac dec 20 10 10meg
* current into the fb node = current out of VFB's + terminal = -i(vfb)
let g = -i(vfb)/v(vin)
let gmag = abs(g)
let contrib = db(g*60e3)
meas ac g100k find gmag at=100k
meas ac c100k find contrib at=100k
meas ac c1m find contrib at=1meg
meas ac c10 find contrib at=10
let g_ffc_ns = g100k*1e9
echo "g_ffc_100k_ns = $&g_ffc_ns"
echo "ffc_own_100k_db = $&c100k"
echo "ffc_own_1m_db = $&c1m"
echo "ffc_own_10hz_db = $&c10"
alter @vvin[acmag] = 0
alter @vfb[acmag] = 1
ac dec 20 10 10meg
let y = -i(vfb)
let yre = real(y)
let yim = imag(y)
meas ac gout find yre at=10k
meas ac bout find yim at=1meg
let r_of2_mohm = 1/abs(gout)/1e6
let c_out_ff = bout/(2*pi*1e6)*1e15
echo "r_of2_mohm = $&r_of2_mohm"
echo "c_out_ff = $&c_out_ff"
.endc
.end
