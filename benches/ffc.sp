* napreg ffc: the FFC alone, with its bias cell and EN shifter (block bench)
* The FFC's output drives a 0.6 V source (fb's level; VFB is the ammeter).
* Starts cold (EN's dc value low, env.inc); from a transient after EN (the
* bias cell starts), the DC current into fb; then, with a checked .op (EN
* made constant high first: a failed .op falls back to a transient op that
* would use PWL t=0 values), two AC runs:
*   run 1, VIN ac 1: the injection y(f) = i(FFC into fb)/v(vin), printed in nS at
*          10 kHz, 100 kHz and 1 MHz with its phase at 100 kHz, and as
*          k = |y|/w^2 (A s^2/V) at 100 kHz; its effect on VOUT/VIN while the
*          loop gain is high, |y| (R_f1 || R_f2)/beta = |y| x 60 kohm, in dB
*   run 2, VFB ac 1: what fb sees: the capacitance Im(Y)/w at 100 kHz and the
*          parallel resistance 1/Re(Y) at 10 kHz (r_of2)
.param ten=1u
.include env.inc
VVIN vin 0 dc {vdd} ac 0
XLS en vddd vin 0 en_hv enb_hv napreg_ls
XBIAS vin 0 en_hv enb_hv pb nb nc pc napreg_bias
XFFC vin 0 nb fb napreg_ffc
VFB fb 0 dc 0.6 ac 0
* the bias lines' load in the regulator: the other blocks' unit gates
CPB pb vin 0.5p
CNB nb 0 0.5p
.control
set num_threads=1
save v(nb) i(vfb) v(vddd)
tran 5n 10u
let idc = 1
let nbt = -1
* the FFC's DC current into fb
meas tran idc avg i(vfb) from=8u to=10u
meas tran nbt find v(nb) at=9u
if nbt < 0.3
  echo "ERROR: ffc: the bias cell did not start (nb $&nbt V)"
  quit 1
end
* each figure is printed in the plot its measures live in
let i_dc_na = idc*1e9
echo "i_fb_dc_na = $&i_dc_na"
save all
let ven_hi = v(vddd)[0]
alter @ven[dc] = $&ven_hi
alter @ven[pwl] = [ 0 $&ven_hi 1 $&ven_hi ]
op
let nbop = v(nb)
if nbop < 0.3
  echo "ERROR: ffc: operating point with the bias off (nb $&nbop V)"
  quit 1
end
alter @vvin[acmag] = 1
ac dec 20 10 10meg
* the FFC's current into fb flows on into VFB's + terminal: i(vfb)
let y = i(vfb)/v(vin)
let ymag = abs(y)
let yph = 180/pi*cph(y)
let contrib = db(y*60e3)
let y10k = -1
let y100k = -1
let y1m = -1
let ph100k = -999
meas ac y10k find ymag at=10k
meas ac y100k find ymag at=100k
meas ac y1m find ymag at=1meg
meas ac ph100k find yph at=100k
meas ac c10k find contrib at=10k
meas ac c100k find contrib at=100k
meas ac c1m find contrib at=1meg
if y10k < 0 | y100k <= 0 | y1m < 0 | ph100k < -998
  echo "ERROR: ffc: injection measures failed"
  quit 1
end
let g10k = y10k*1e9
let g100k = y100k*1e9
let g1m = y1m*1e9
let k100k = y100k/(2*pi*100k)^2
echo "ffc_y_10k_ns = $&g10k"
echo "ffc_y_100k_ns = $&g100k"
echo "ffc_y_1m_ns = $&g1m"
echo "ffc_phase_100k_deg = $&ph100k"
echo "ffc_k_100k = $&k100k"
echo "ffc_own_10k_db = $&c10k"
echo "ffc_own_100k_db = $&c100k"
echo "ffc_own_1m_db = $&c1m"
alter @vvin[acmag] = 0
alter @vfb[acmag] = 1
ac dec 20 10 10meg
* what fb sees: the current VFB drives into it per volt, -i(vfb)
let yo = -i(vfb)
let yre = real(yo)
let yim = imag(yo)
meas ac gout find yre at=10k
meas ac bout find yim at=100k
let r_of2_mohm = 1/max(abs(gout), 1e-18)/1e6
let c_out_ff = bout/(2*pi*100k)*1e15
echo "r_of2_mohm = $&r_of2_mohm"
echo "c_out_ff = $&c_out_ff"
.endc
.end
