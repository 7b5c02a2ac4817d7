* napreg_pgf as the kit's cell transistors: one run at tt, 27 C, VDDD 1.2 V.
* The filter is build/pgf/napreg_pgf.sp (make pgf: the routed netlist, each
* cell a subcircuit of the kit's sg13g2_stdcell.spice); the models come from
* build/pgf/pgf_models.inc (make pgf-cells writes it from $PDK_ROOT).
* CLK: 156.25 MHz, 0 to VDDD with 100 ps edges through 50 ohm, from t = 0.
* EN and pg_raw: through 1 kohm with 1 ns edges. EN rises at 1.0 us, pg_raw at
* 1.1 us and falls at 4.4 us.
* Figures (printed, and the run stops with an error where one fails):
*   i_en_low_ua   VDDD current with EN low, CLK running (86 whole cycles, 0.41 to 0.96 us)
*   i_count_ua    VDDD current while the filter counts (296 cycles, 1.20 to 3.10 us)
*   i_idle_ua     VDDD current with EN high, PG high, CLK running (180 cycles, 3.20 to 4.35 us)
*   t_window_us   pg_raw rising to PG rising (RTL: 2.048 to 2.061 us)
*   t_fall_ns     pg_raw falling to PG falling (no CLK edge needed)
.param vddd=1.2 tper=6.4n
.include ../build/pgf/pgf_models.inc
.include ../build/pgf/napreg_pgf.sp

VVDDD vddd 0 dc {vddd}
VCLK clk_s 0 dc 0 pulse(0 {vddd} 0 100p 100p {tper/2-100p} {tper})
RCLK clk_s clk 50
VEN en_s 0 dc 0 pwl(0 0 1u 0 1.001u {vddd})
REN en_s en 1k
VPGR pgr_s 0 dc 0 pwl(0 0 1.1u 0 1.101u {vddd} 4.4u {vddd} 4.401u 0)
RPGR pgr_s pg_raw 1k
XF vddd 0 clk en pg_raw pg napreg_pgf
* PG's wire and the input it drives
CPG pg 0 10f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
save v(pg) v(pg_raw) v(en) i(vvddd)
* steps of at most 200 ps (the 100 ps edges get breakpoints). Once, on the
* filter's first netlist (binary counter), over 0 to 1.5 us: 100 ps gave the
* counting current within 0.03 % and 0.016 against 0.021 uA with EN low.
tran 200p 4.6u
let ien = -1
let icnt = -1
let iidle = -1
let tpgr = -1
let tpg = -1
let tpgrf = -1
let tpgf = -1
let pgearly = -1
let isup = -i(vvddd)
meas tran ien avg isup from=409.6n to=960n
meas tran icnt avg isup from=1203.2n to=3097.6n
meas tran iidle avg isup from=3200n to=4352n
meas tran tpgr when v(pg_raw)=0.6 rise=1
meas tran tpg when v(pg)=0.6 rise=1
meas tran tpgrf when v(pg_raw)=0.6 fall=1
meas tran tpgf when v(pg)=0.6 fall=1
meas tran pgearly max v(pg) from=0 to=3.0u
if tpg <= 0 | tpgr <= 0 | tpgf <= 0 | tpgrf <= 0 | ien = -1 | iidle = -1 | icnt = -1
  echo "ERROR: pgf_cells: a measure failed (PG never rose or fell, or a current)"
  quit 1
end
if pgearly > 0.1
  echo "ERROR: pgf_cells: PG rose before 3.0 us ($&pgearly V)"
  quit 1
end
let i_en_low_ua = ien/1u
let i_count_ua = icnt/1u
let i_idle_ua = iidle/1u
let t_window_us = (tpg - tpgr)/1u
let t_fall_ns = (tpgf - tpgrf)/1n
echo "i_en_low_ua = $&i_en_low_ua"
echo "i_count_ua = $&i_count_ua"
echo "i_idle_ua = $&i_idle_ua"
echo "t_window_us = $&t_window_us"
echo "t_fall_ns = $&t_fall_ns"
rusage totaltime tranpoints
quit 0
.endc
.end
