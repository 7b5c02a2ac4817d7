* napreg_ea2: second stage of the error amplifier (non-inverting n1 -> gate).
* An NMOS common source (gate at n1) whose drain current a PMOS mirror turns
* into the pass gate's pull-up, against a cascoded NMOS sink. The PMOS mirror
* ties the gate to VIN and the cascoded sink keeps it from ground, so the
* gate follows VIN: most of the native supply rejection. The inner
* compensation lives here too: Cc runs from VOUT to s8, the source of the
* sink's cascode XM9, so its current reaches the gate through XM9 (a current
* buffer, R4-3), and a small share Cd runs from VOUT to the gate directly,
* for the fast loop around the pass device above the buffer's pole. A drawn
* leaf.
* Bias: at gate nb the unit sg13_hv_nmos w=2u l=2u carries I_ref (~5 uA);
* nc is the NMOS cascode line for w=2u l=1u cascodes on such units.
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load (0.1 mA where said): gm/ID from the op's I_D/W in
* the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_ea2 vin vss en_hv enb_hv nb nc n1 vout gate
* Common source: the same device as ea1's mirror (40u/2u ng=8, eight 5u/2u
* units), so with n1 at n1d's level it carries ea1's 10 uA side current: no
* systematic offset; l=2u and 80 um2 as the mirror, whose area was raised for
* flicker noise (noise row).
* table: gmid_sg13_hv_nmos.csv tt l=2u gm/ID 12.5 -> id_w 0.355 A/m (10 uA / 40 um = 0.25 A/m)
XM5 d5 n1 vss vss sg13_hv_nmos w=40u l=2u ng=8
* PMOS mirror 1:2 (M6 diode, M7 two of M6's fingers): M7 gives 20 uA into the
* gate at balance; g_m2 = 2 g_m5 ~0.3 mS (architecture: ~0.3 mS). l=1u keeps
* M7's output resistance high against the cascoded sink (gate follows VIN)
* while the d5 pole g_m6/C stays far above the loop's crossover.
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 5 -> id_w 2.17 A/m, gm/gds 110
*   (op: 9.76 uA / 4 um = 2.44 A/m, beyond the gm/ID 5 row, device gm/ID 4.8, gm/gds 436, V_DS 1.04 V, V_DSsat 0.28 V)
XM6 d5 d5 vin vin sg13_hv_pmos w=4u l=1u ng=1
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 5 -> id_w 2.17 A/m, gm/gds 110
*   (op: 19.5 uA / 8 um = 2.43 A/m, beyond the gm/ID 5 row, device gm/ID 4.8, gm/gds 296, V_DS 0.79 V, V_DSsat 0.28 V; at 0.1 mA V_DS 0.52 V)
XM7 gate d5 vin vin sg13_hv_pmos w=8u l=1u ng=2
* Cascoded sink: 4 nb units (20 uA) under 4 nc cascodes. Equals M7's current
* at balance, both derived from I_ref. The cascode lifts the sink's output
* resistance so the gate follows VIN (PSR), and keeps the gate from being
* slammed low: its pull-down is its bias, 20 uA (DR-6).
* table: gmid_sg13_hv_nmos.csv tt l=2u gm/ID 5 -> id_w 3.83 A/m, gm/gds 60.6
*   (op: 19.5 uA / 8 um = 2.43 A/m, gm/ID 6.1 (device 6.0), gm/gds 59.3, V_DS 0.46 V, V_DSsat 0.27 V)
XM8 s8 nb vss vss sg13_hv_nmos w=8u l=2u ng=4
* XM9 is also the current buffer of the compensation: Cc's current enters at
* its source, whose impedance 1/g_m9 with Cc puts the buffer's pole at
* g_m9/(2 pi Cc). 128u/0.5u (was 32u/0.5u): at 20 uA it sits in weak
* inversion (0.16 A/m), g_m9 up ~1.3x at the same current, which with Cc 6 pF
* puts the buffer's pole near 15 MHz, above the light-load crossing of the
* loop around the pass device (8 to 11 MHz); 32u gave 3 to 4 deg less there
* (stab, pass device's drain, 0.1 mA, ss_cold, schematic). l=0.5u costs the
* sink's output resistance little: it is XM8's r_ds times g_m9 r_ds9 and the
* gate still follows VIN (psr_10k).
* table: gmid_sg13_hv_nmos.csv tt l=0.45u gm/ID 22.5 -> id_w 0.277 A/m (20 uA / 128 um = 0.16 A/m, beyond the row: weak inversion)
XM9 gate nc s8 vss sg13_hv_nmos w=128u l=0.5u ng=16
* EN low: d5 to VIN so M7 is firmly off (the bias lines are already off).
* switch: sized for on-resistance/leakage, no gm/ID row (op: off, 56.5 fA)
XMPU d5 en_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1
* Pull-up boost for a load release: when VOUT jumps, n1 rises and M5/M6 carry
* more than at balance; the gate must rise fast to shut the pass device, and
* M7 alone gives it only twice M6's current. MBC, a 1.5/4 copy of M6, is
* compared with one nb unit (MBT, I_ref ~5 uA): at balance MBC gives ~3.75 uA,
* bc sits near VSS and the boost is off; above ~1.3 x M6's balance current bc
* rises, MBI pulls on the diode MBD and MBP (4 x MBD) pushes extra current into
* the gate. Result (tran, schematic, four corners): vout_peak_tran 1.220 to
* 1.229 V against 1.264 V at ss_hot without it; undershoot and margins as before.
* switch-like sizes, no gm/ID rows (the boost idles off):
* MBC: 1.5u/1u, l as M6 so the copy ratio holds
XMBC bc d5 vin vin sg13_hv_pmos w=1.5u l=1u ng=1
* MBT: one nb unit (2u/2u): the threshold current
XMBT bc nb vss vss sg13_hv_nmos w=2u l=2u ng=1
* MBI: 1u/2u, drives the boost mirror once bc rises
XMBI bd bc vss vss sg13_hv_nmos w=1u l=2u ng=1
* MBD: the boost mirror's diode, 1u/1u
XMBD bd bd vin vin sg13_hv_pmos w=1u l=1u ng=1
* MBR: 0.5u/20u, gate at VSS: a weak pull-up that holds bd at VIN (MBP off)
* while MBI is off
XMBR bd vss vin vin sg13_hv_pmos w=0.5u l=20u ng=1
* MBP: 4u/1u, four times MBD: the boost current into the gate. With 100 ns
* release edges it overdrives the gate (fast_release_dip 208 mV at ss_cold,
* 1.9 V, pending); 1.5u met it in scratch runs but left 9 of CI's runs stopped
* in ngspice (CI on f30a17e), so 4u stays (docs/failures.md)
XMBP gate bd vin vin sg13_hv_pmos w=4u l=1u ng=1
* MBE: holds bc at VSS while the loop is disabled (enb_hv high), so the boost
* cannot turn on during power-down or before VREF is found
XMBE bc enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* CBC, CBD: 70 fF (cap_cmim 6.8 um squares) hold the boost's inner nodes to
* their idle rails, bc to VSS and bd to VIN, and set how fast the boost
* answers. bc and bd are high-impedance nodes (MBT's and MBR's small
* currents): the drawn cell's few fF of coupling let the boost turn on
* through a 1 us release (release_dip 82 mV at tt, VIN 1.9 V, extracted;
* 16 mV without ea2's wiring capacitances), and at ff_hot the boost itself
* overdrove the gate (84 mV at VIN 1.9 V with or without them, 23 mV with the
* boost held off). The size is a compromise between that release and the
* 100 ns edges, which need the boost fast (scratch reruns of the extracted
* tran decks, release_dip at ff_hot 1.9 V / fast_vout_max at ss_hot 1.5 V):
* 50 fF 84 mV / 1.295 V, 70 fF 75 mV / 1.314 V, 100 fF 53 mV / 1.339 V
* (rows 80 mV / 1.32 V); MBC 1.2u with 50 fF: 22 mV / 1.344 V.
XCBC bc vss cap_cmim w=6.8u l=6.8u
XCBD bd vin cap_cmim w=6.8u l=6.8u
* Inner compensation, two capacitors of cap_cmim, bottom plates on VOUT.
* The loop that decides stability is the one opened at the pass device's
* drain (stab, break pd): the outer loop, Cm's loop (VOUT to n1, M5, the
* mirror, the gate) and Cc's loop all pass it. Above the buffer's pole Cc's
* current is g_m9 v_out, flat, and so is the path through Cm (n1 follows
* VOUT above ea1's reach, M5 turns it into g_m2 v_out): with two integrators
* in the loop (the gate's and VOUT's capacitance) and only flat feedback the
* fast loop rang (Cc 8 pF through XM9 32u alone: 30 to 39 deg at 10 mA,
* crossing at 35 to 44 MHz; 30 to 40 deg at 0.1 mA; extracted).
* Cc = 6 pF (2 x 44.7 um squares), VOUT to s8 (XM9's source). Its current
* s Cc v_out enters s8 and leaves the gate through XM9: the sign of a Miller
* capacitor on the gate, without the capacitor, so the gate is not tied to
* VOUT (VOUT/VIN tended to 1 + C_g/Cc above f_u with all of Cc on the gate,
* R4-3). 6 and not 8 pF: the buffer's pole g_m9/(2 pi Cc) is 1.3x higher
* (8 pF with Cd 1.5 pF: 4 deg less at 0.1 mA, stab, schematic, ss_cold).
* On a load step VOUT's fall pulls s8 down through Cc and XM9 pulls the gate
* down with more than the sink's 20 uA (undershoot, tran).
XCC1 s8 vout cap_cmim w=44.7u l=44.7u
XCC2 s8 vout cap_cmim w=44.7u l=44.7u
* Cd = 1.5 pF (31.6 um square), VOUT to the gate: the derivative feedback
* that the buffer loses above its pole. At 10 mA the loop around the pass
* device crosses near 40 to 50 MHz, where s Cd v_out outweighs g_m9 v_out,
* so Cd sets its margin there: 59.8 to 69.8 deg at 10 mA (crossing 38 to
* 47 MHz) and 47.1 to 50.3 deg at 0.1 mA (8 to 11 MHz), 46.7 deg least over
* 30 mismatch samples at ss_cold (stab, break pd, CI on 3a2805b, extracted;
* without Cd the model puts 10 mA at 31 to 40 deg, lever cd_x0). It ties the
* gate to VOUT a little: VOUT/VIN at 1 MHz, 10 mA is -17.4 dB at ss_hot
* (-20.9 dB before) and the peak -7.3 dB at ss_cold, 0.1 mA (psr, same
* run; rows psr_1m_band -10 and psr_peak -6 dB). 1 pF with
* 3 pF more from n1 to VSS gave 2 deg more at 0.1 mA, but that load on n1
* slowed ea1 on load releases (release_dip 38.6 -> 54.6 mV at tt, 1.9 V,
* tran, schematic; docs/failures.md).
XCD gate vout cap_cmim w=31.6u l=31.6u
.ends napreg_ea2
