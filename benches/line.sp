* napreg line: VIN edges at {iload} and 50 pF, FFC connected and disconnected (rows line_vout_max, line_pg_hold, line_ffc_extra)
* Start: cold (EN's dc value is low, env.inc): EN at 1 us is a cold enable.
* Two regulators (napreg_core) on one VIN waveform, each through its own
* 0.2 ohm of rail: A with the FFC's output on fb (as in napreg), B with the
* FFC's output held at fb's DC level (0.6 V) through 1 ohm, fb free, as the
* psr bench's disconnected run. The VIN levels are the pins' range, not the
* corner's vdd (process and temperature are the corner's):
*   0 us     VIN 1.5 V; EN at 1 us; load 0 until 9 us, {iload} from 10 us
*   20 us    +100 mV in 10 ns, up from 1.5 V           (window 20-30 us)
*   30-40    slow rise to 1.9 V (30 mV/us)
*   50 us    -100 mV in 10 ns, down from 1.9 V         (window 50-60 us)
*   60-65    slow rise back to 1.9 V
*   70 us    -400 mV in 100 ns, down from 1.9 V        (window 70-85 us)
*   85 us    +400 mV in 100 ns, up from 1.5 V          (window 85-100 us)
* Figures (A unless said):
*   line_vout_max_v     greatest VOUT over the four windows
*   line_vout_min_v     least VOUT over the four windows
*   line_pg_min_frac    least pg_raw (napreg_core's pg port, the PG filter's
*                       input; PG falls at once when it does) over the two
*                       100 mV windows, over VDDD: PG holds if it stays high
*   line_pg_min400_frac the same over the two 400 mV windows (printed)
*   line_ffc_extra_mv   largest (A - B) of a step's excursion, over the four
*                       steps and both directions (rise above and dip below
*                       the level 1 us before the step): what the FFC adds
*   exc_<up|dn>_<a|b>_mv_t<step> each step's excursions, for the record
* The bench stops with an error unless both regulators are enabled (VOUT
* within 24 mV of 1.2 V and pg_raw high at 19.9 us) and settled again at the
* end (VOUT within 24 mV at 99.9 us).
.param ten=1u
.param iload=10m
.include env.inc
.include ../spice/napreg.sp
.csparam vdddc={vddd}
VVIN vin_s 0 dc 1.5 pwl(0 1.5 20u 1.5 20.01u 1.6 30u 1.6 40u 1.9 50u 1.9 50.01u 1.8
+ 60u 1.8 65u 1.9 70u 1.9 70.1u 1.5 85u 1.5 85.1u 1.9 100u 1.9)
RVA vin_s vina 0.2
RVB vin_s vinb 0.2
XA vina 0 vddd vref en clk vouta pga vouta fba fba n1a n1a vouta napreg_core
XB vinb 0 vddd vref en clk voutb pgb voutb fbb ffcb n1b n1b voutb napreg_core
RFB ffcb ffcx 1
VFFCX ffcx 0 dc 0.6
CLA vouta 0 50p
CLB voutb 0 50p
ILA vouta 0 pwl(0 0 9u 0 10u {iload} 100u {iload})
ILB voutb 0 pwl(0 0 9u 0 10u {iload} 100u {iload})
.control
set num_threads=1
save v(vouta) v(voutb) v(pga) v(pgb) v(vin_s)
* steps of at most 10 ns (error control shortens them on the 10 ns edges)
tran 10n 100u
* every figure starts at -1 so that a failed measure stops the bench
let va0 = -1
let vb0 = -1
let pa0 = -1
let pb0 = -1
let va1 = -1
let vb1 = -1
meas tran va0 find v(vouta) at=19.9u
meas tran vb0 find v(voutb) at=19.9u
meas tran pa0 find v(pga) at=19.9u
meas tran pb0 find v(pgb) at=19.9u
meas tran va1 find v(vouta) at=99.9u
meas tran vb1 find v(voutb) at=99.9u
if abs(va0 - 1.2) > 0.024 | abs(vb0 - 1.2) > 0.024 | abs(va1 - 1.2) > 0.024 | abs(vb1 - 1.2) > 0.024
  echo "ERROR: line: VOUT not regulated before the steps or at the end (A $&va0 / $&va1 V, B $&vb0 / $&vb1 V)"
  quit 1
end
if pa0 < 0.9*vdddc | pb0 < 0.9*vdddc
  echo "ERROR: line: pg_raw not high before the steps (A $&pa0 V, B $&pb0 V)"
  quit 1
end
* each step: level 1 us before it, greatest and least VOUT in its window
let extra = -1000
let vmax = -1
let vmin = 10
let pgmin = 10
let pgmin4 = 10
foreach st 20 50 70 85
  if $st = 20
    let w1 = 30u
  end
  if $st = 50
    let w1 = 60u
  end
  if $st = 70
    let w1 = 85u
  end
  if $st = 85
    let w1 = 99.9u
  end
  let t0 = $st*1u
  let tp0 = t0 - 1u
  let lva = -1
  let lvb = -1
  let hia = -1
  let hib = -1
  let loa = -1
  let lob = -1
  let pgm = -1
  meas tran lva avg v(vouta) from=$&tp0 to=$&t0
  meas tran lvb avg v(voutb) from=$&tp0 to=$&t0
  meas tran hia max v(vouta) from=$&t0 to=$&w1
  meas tran hib max v(voutb) from=$&t0 to=$&w1
  meas tran loa min v(vouta) from=$&t0 to=$&w1
  meas tran lob min v(voutb) from=$&t0 to=$&w1
  meas tran pgm min v(pga) from=$&t0 to=$&w1
  if lva < 0 | lvb < 0 | hia < 0 | hib < 0 | loa < 0 | lob < 0 | pgm < -0.5
    echo "ERROR: line: a measure failed in the window from $st us"
    quit 1
  end
  let upa = (hia - lva)/1m
  let upb = (hib - lvb)/1m
  let dna = (lva - loa)/1m
  let dnb = (lvb - lob)/1m
  echo "exc_up_a_mv_t$st = $&upa"
  echo "exc_up_b_mv_t$st = $&upb"
  echo "exc_dn_a_mv_t$st = $&dna"
  echo "exc_dn_b_mv_t$st = $&dnb"
  if upa - upb > extra
    let extra = upa - upb
  end
  if dna - dnb > extra
    let extra = dna - dnb
  end
  if hia > vmax
    let vmax = hia
  end
  if loa < vmin
    let vmin = loa
  end
  if $st = 20 | $st = 50
    if pgm < pgmin
      let pgmin = pgm
    end
  else
    if pgm < pgmin4
      let pgmin4 = pgm
    end
  end
end
let pgf = pgmin/vdddc
let pgf4 = pgmin4/vdddc
echo "line_vout_max_v = $&vmax"
echo "line_vout_min_v = $&vmin"
echo "line_pg_min_frac = $&pgf"
echo "line_pg_min400_frac = $&pgf4"
echo "line_ffc_extra_mv = $&extra"
.endc
.end
