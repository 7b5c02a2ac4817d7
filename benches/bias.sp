* napreg bench bias: start-up of the bias cell behind the EN level shifter
*
* Four copies of napreg_ls + napreg_bias, one per case, all in one transient:
*   case 1  VIN at {vdd}, EN step at 2 us                    (t_start, levels)
*   case 2  EN high (VDDD up), VIN ramped 0 -> {vdd} over 100 us (1 to 101 us)
*   case 3  EN high at 2 us, low for 1 us at 40 us, high again at 41 us
*   case 4  VDDD absent (0 V), en held low through 1 kohm, VIN ramped 0 -> {vdd}
*           in 1 us: the shifter must resolve to off and the cell stay dead
* After the transient, supply rejection of the lines on case 1's copy (its
* VIN source carries the AC stimulus, the shifter's en_hv follows VIN as in
* the macro): EN's source is made constant high, a checked .op (the reference
* current must match case 1's settled value), then AC at 100 kHz and 10 Hz:
* nb against vss and (vin - pb) against vin, over VIN's ripple.
* EN is driven through 1 kohm with 1 ns edges. Each bias line carries 0.5 pF
* (about 20 unit gates plus wire, estimated) and the bench's own unit devices;
* en_hv and enb_hv carry 0.5 pF each (switch gates across the macro).
* The reference current is read through a bench-side nb unit
* (sg13_hv_nmos w=2u l=2u) whose drain goes to VIN through a 0 V ammeter.
* Replica checks: an nb unit under an nc cascode (w=2u l=1u) and a pb unit over
* a pc cascode (w=16u l=1u ng=4 in its own n-well), their drain voltages
* printed, and each unit's margin over its saturation voltage (PSP vdss):
* nunit_vds_over_vdsat_v and punit_vsd_over_vdsat_v (the nc and pc lines'
* margins).

.param tstop=130u

* ---------------- case 1: EN step ----------------
vin1 vin1 0 dc {vdd} ac 1
vdd1 vddd1 0 {vddd}
ven1 ens1 0 PWL(0 0 2u 0 2.001u {vddd})
ren1 ens1 en1 1k
vls1 vin1 vinls1 0
vbs1 vin1 vinbs1 0
xls1 en1 vddd1 vinls1 0 en_hv1 enb_hv1 napreg_ls
xbias1 vinbs1 0 en_hv1 enb_hv1 pb1 nb1 nc1 pc1 napreg_bias
cen1 en_hv1 0 0.5p
cenb1 enb_hv1 0 0.5p
xwnb1 nb1 0 cparasitic c=0.5p
xwpb1 pb1 vin1 cparasitic c=0.5p
xwnc1 nc1 0 cparasitic c=0.5p
xwpc1 pc1 vin1 cparasitic c=0.5p
* reference-current ammeter (nb unit)
vam1 vin1 dam1 0
xmam1 dam1 nb1 0 0 sg13_hv_nmos w=2u l=2u ng=1
* replica: nb unit under an nc cascode, drain to VIN
xrn1 dn1 nb1 0 0 sg13_hv_nmos w=2u l=2u ng=1
xrnc1 vin1 nc1 dn1 0 sg13_hv_nmos w=2u l=1u ng=1
* replica: pb unit over a pc cascode (own n-well), drain to ground
xrp1 dp1 pb1 vin1 vin1 sg13_hv_pmos w=4u l=2u ng=1
xrpc1 0 pc1 dp1 dp1 sg13_hv_pmos w=16u l=1u ng=4

* ---------------- case 2: slow VIN ramp, EN high ----------------
vin2 vin2 0 PWL(0 0 1u 0 101u {vdd})
vdd2 vddd2 0 {vddd}
ven2 ens2 0 {vddd}
ren2 ens2 en2 1k
xls2 en2 vddd2 vin2 0 en_hv2 enb_hv2 napreg_ls
xbias2 vin2 0 en_hv2 enb_hv2 pb2 nb2 nc2 pc2 napreg_bias
cen2 en_hv2 0 0.5p
cenb2 enb_hv2 0 0.5p
xwnb2 nb2 0 cparasitic c=0.5p
xwpb2 pb2 vin2 cparasitic c=0.5p
xwnc2 nc2 0 cparasitic c=0.5p
xwpc2 pc2 vin2 cparasitic c=0.5p
vam2 vin2 dam2 0
xmam2 dam2 nb2 0 0 sg13_hv_nmos w=2u l=2u ng=1
xrn2 dn2 nb2 0 0 sg13_hv_nmos w=2u l=2u ng=1
xrnc2 vin2 nc2 dn2 0 sg13_hv_nmos w=2u l=1u ng=1
xrp2 dp2 pb2 vin2 vin2 sg13_hv_pmos w=4u l=2u ng=1
xrpc2 0 pc2 dp2 dp2 sg13_hv_pmos w=16u l=1u ng=4

* ---------------- case 3: EN re-pulse ----------------
vin3 vin3 0 {vdd}
vdd3 vddd3 0 {vddd}
ven3 ens3 0 PWL(0 0 2u 0 2.001u {vddd} 40u {vddd} 40.001u 0 41u 0 41.001u {vddd})
ren3 ens3 en3 1k
xls3 en3 vddd3 vin3 0 en_hv3 enb_hv3 napreg_ls
xbias3 vin3 0 en_hv3 enb_hv3 pb3 nb3 nc3 pc3 napreg_bias
cen3 en_hv3 0 0.5p
cenb3 enb_hv3 0 0.5p
xwnb3 nb3 0 cparasitic c=0.5p
xwpb3 pb3 vin3 cparasitic c=0.5p
xwnc3 nc3 0 cparasitic c=0.5p
xwpc3 pc3 vin3 cparasitic c=0.5p
vam3 vin3 dam3 0
xmam3 dam3 nb3 0 0 sg13_hv_nmos w=2u l=2u ng=1
xrn3 dn3 nb3 0 0 sg13_hv_nmos w=2u l=2u ng=1
xrnc3 vin3 nc3 dn3 0 sg13_hv_nmos w=2u l=1u ng=1
xrp3 dp3 pb3 vin3 vin3 sg13_hv_pmos w=4u l=2u ng=1
xrpc3 0 pc3 dp3 dp3 sg13_hv_pmos w=16u l=1u ng=4

* ---------------- case 4: VDDD absent, VIN comes up ----------------
vin4 vin4 0 PWL(0 0 1u 0 2u {vdd})
vdd4 vddd4 0 0
ven4 ens4 0 0
ren4 ens4 en4 1k
xls4 en4 vddd4 vin4 0 en_hv4 enb_hv4 napreg_ls
xbias4 vin4 0 en_hv4 enb_hv4 pb4 nb4 nc4 pc4 napreg_bias
cen4 en_hv4 0 0.5p
cenb4 enb_hv4 0 0.5p
xwnb4 nb4 0 cparasitic c=0.5p
xwpb4 pb4 vin4 cparasitic c=0.5p
xwnc4 nc4 0 cparasitic c=0.5p
xwpc4 pc4 vin4 cparasitic c=0.5p
vam4 vin4 dam4 0
xmam4 dam4 nb4 0 0 sg13_hv_nmos w=2u l=2u ng=1

* VIN and VDDD levels as nodes, for the checks in .control
vref vref 0 {vdd}
rref vref 0 1meg
vrefd vrefd 0 {vddd}
rrefd vrefd 0 1meg

.control
set num_threads=1
save time i(vam1) i(vam2) i(vam3) i(vam4) i(vbs1) i(vls1) i(vdd1)
+ v(vref) v(vrefd) v(en1) v(en_hv1) v(enb_hv1) v(en_hv2) v(en_hv3) v(en_hv4) v(enb_hv4)
+ v(nb1) v(pb1) v(nc1) v(pc1) v(dn1) v(dp1) v(vin1)
+ @n.xbias1.xmsu.nsg13_hv_nmos[ids] @n.xbias1.xmx1.nsg13_hv_pmos[ids]
+ @n.xrn1.nsg13_hv_nmos[vdss] @n.xrp1.nsg13_hv_pmos[vdss]
tran 2n 130u 0 10n

let vin = v(vref)[0]
let ir1 = i(vam1)
let ir2 = i(vam2)
let ir3 = i(vam3)
let ir4 = i(vam4)

* settled reference current at the end of each case (125 to 130 us)
meas tran iset1 avg ir1 from=125u to=130u
meas tran iset2 avg ir2 from=125u to=130u
meas tran iset3 avg ir3 from=125u to=130u
meas tran iset4 avg ir4 from=125u to=130u
meas tran enh1 avg v(en_hv1) from=125u to=130u
meas tran enh2 avg v(en_hv2) from=125u to=130u
meas tran enh3 avg v(en_hv3) from=125u to=130u
meas tran enh4 avg v(en_hv4) from=125u to=130u
meas tran enb4 avg v(enb_hv4) from=125u to=130u

* power-down: VIN current of both cells with EN low (1.5 to 2 us, case 1)
meas tran ipd_bs avg i(vbs1) from=1.5u to=1.99u
meas tran ipd_ls avg i(vls1) from=1.5u to=1.99u
* enabled: quiescent current of each cell (case 1, 125 to 130 us)
meas tran iq_bs avg i(vbs1) from=125u to=130u
meas tran iq_ls avg i(vls1) from=125u to=130u
meas tran iq_lsd avg i(vdd1) from=125u to=130u
* start-up branch after start: injection (msu) plus sense (mx1)
let isu = abs(@n.xbias1.xmsu.nsg13_hv_nmos[ids]) + abs(@n.xbias1.xmx1.nsg13_hv_pmos[ids])
meas tran isu_end avg isu from=125u to=130u
* level-shifter delay: EN pin at VDDD/2 to en_hv at VIN/2 (case 1)
let vhalf = vin/2
meas tran t_en50 when v(en1)=0.6 rise=1
meas tran t_hv50 when v(en_hv1)=vhalf rise=1

* cascode lines: EN rising to nc and pc within 20 mV of their final value
let ncf = v(nc1)[length(time)-1]
let pcf = v(pc1)[length(time)-1]
let ncout = (abs(v(nc1) - ncf) gt 0.02) * (time gt 2.0005u)
let pcout = (abs(v(pc1) - pcf) gt 0.02) * (time gt 2.0005u)
let t_nc_us = (vecmax(time*ncout) - 2.0005u)*1e6
let t_pc_us = (vecmax(time*pcout) - 2.0005u)*1e6

* enable checks: every case must end with en_hv at VIN and the cell running;
* case 4 (VDDD absent) must end off
let bad = 0
if enh1 < 0.9*vin
  echo "ERROR: case 1: en_hv did not rise (EN step not taken)"
  let bad = 1
end
if enh2 < 0.9*vin
  echo "ERROR: case 2: en_hv did not rise on the VIN ramp"
  let bad = 1
end
if enh3 < 0.9*vin
  echo "ERROR: case 3: en_hv did not rise after the re-pulse"
  let bad = 1
end
if iset1 < 0.5e-6
  echo "ERROR: case 1: bias cell did not start"
  let bad = 1
end
if enh4 > 0.1*vin
  echo "ERROR: case 4: shifter did not resolve off without VDDD"
  let bad = 1
end
if enb4 < 0.9*vin
  echo "ERROR: case 4: enb_hv not at VIN without VDDD"
  let bad = 1
end
if iset4 > 0.05e-6
  echo "ERROR: case 4: bias cell runs although VDDD is absent"
  let bad = 1
end
if bad > 0
  quit 1
end

* t_start: last time after EN rising (2 us) that case 1 is outside +-10 %
let outside = (abs(ir1 - iset1) gt 0.1*iset1) * (time gt 2.0005u)
let tout = time * outside
let t_last = vecmax(tout)
if t_last < 2.0005u
  echo "ERROR: case 1: reference current never left the band (no start seen)"
  quit 1
end
let t_start_us = (t_last - 2.0005u)*1e6

let imin = iset1
if iset2 < imin
  let imin = iset2
end
if iset3 < imin
  let imin = iset3
end
let i_min_ua = imin*1e6
let i1_ua = iset1*1e6
let i2_ua = iset2*1e6
let i3_ua = iset3*1e6
let ipd_bias_na = (ipd_bs + ipd_ls)*1e9
let iq_bias_ua = iq_bs*1e6
let iq_ls_na = (iq_ls - iq_lsd)*1e9
let i_startup_ua = isu_end*1e6
let ls_delay_ns = (t_hv50 - t_en50)*1e9
let nb_v = v(nb1)[length(time)-1]
let pb_v = v(pb1)[length(time)-1]
let nc_v = v(nc1)[length(time)-1]
let pc_v = v(pc1)[length(time)-1]
let vdn_v = v(dn1)[length(time)-1]
let vsdp_v = vin - v(dp1)[length(time)-1]
let nmarg = vdn_v - @n.xrn1.nsg13_hv_nmos[vdss][length(time)-1]
let pmarg = vsdp_v - @n.xrp1.nsg13_hv_pmos[vdss][length(time)-1]

echo "i_min_ua = $&i_min_ua"
echo "t_start_us = $&t_start_us"
echo "i_case1_ua = $&i1_ua"
echo "i_case2_ua = $&i2_ua"
echo "i_case3_ua = $&i3_ua"
echo "ipd_bias_na = $&ipd_bias_na"
echo "i_startup_ua = $&i_startup_ua"
echo "iq_bias_ua = $&iq_bias_ua"
echo "iq_ls_na = $&iq_ls_na"
echo "ls_delay_ns = $&ls_delay_ns"
echo "nb_v = $&nb_v"
echo "pb_v = $&pb_v"
echo "nc_v = $&nc_v"
echo "pc_v = $&pc_v"
echo "nunit_drain_v = $&vdn_v"
echo "punit_drain_below_vin_v = $&vsdp_v"
echo "nunit_vds_over_vdsat_v = $&nmarg"
echo "punit_vsd_over_vdsat_v = $&pmarg"
echo "t_nc_us = $&t_nc_us"
echo "t_pc_us = $&t_pc_us"

* ---------------- supply rejection of the lines (case 1) ----------------
* EN's source constant high: a failed .op falls back to a transient op that
* starts from the PWL sources' t = 0 values (EN low, cell off).
let vddd_v = v(vrefd)[0]
alter @ven1[pwl] = [ 0 $&vddd_v 1 $&vddd_v ]
* each analysis makes a new current plot: carry case 1's settled current
* over as a variable; every figure starts from a value its check rejects,
* so a failed evaluation stops the deck (one-point results are scalars)
set iset1_v = $&iset1
op
let iop = 0
let iop = i(vam1)
if iop < 0.9*$iset1_v
  echo "ERROR: psr: reference current off or low after the op ($&iop A)"
  quit 1
end
if iop > 1.1*$iset1_v
  echo "ERROR: psr: reference current high after the op ($&iop A)"
  quit 1
end
let i_op_ua = iop*1e6
echo "i_op_ua = $&i_op_ua"
ac lin 1 100k 100k
let fac = 0
let fac = real(frequency)
let nb_psr_db = 1e3
let pb_psr_db = 1e3
let nb_psr_db = db(v(nb1)/v(vin1))
let pb_psr_db = db((v(vin1) - v(pb1))/v(vin1))
if abs(fac - 100e3) > 1
  echo "ERROR: psr: AC at 100 kHz did not run"
  quit 1
end
if nb_psr_db > 0 | pb_psr_db > 0
  echo "ERROR: psr: 100 kHz rejection not computed (or a line follows VIN)"
  quit 1
end
echo "nb_psr_db = $&nb_psr_db"
echo "pb_psr_db = $&pb_psr_db"
ac lin 1 10 10
let fdc = 0
let fdc = real(frequency)
let nb_psr_dc_db = 1e3
let pb_psr_dc_db = 1e3
let nb_psr_dc_db = db(v(nb1)/v(vin1))
let pb_psr_dc_db = db((v(vin1) - v(pb1))/v(vin1))
if abs(fdc - 10) > 1e-3
  echo "ERROR: psr: AC at 10 Hz did not run"
  quit 1
end
if nb_psr_dc_db > 0 | pb_psr_dc_db > 0
  echo "ERROR: psr: 10 Hz rejection not computed (or a line follows VIN)"
  quit 1
end
echo "nb_psr_dc_db = $&nb_psr_dc_db"
echo "pb_psr_dc_db = $&pb_psr_dc_db"
.endc
.end
