* napreg_pass: the pass device, its gate pull-up for EN low, and the
* current-limited VOUT discharge.
* en_hv / enb_hv: EN in the VIN domain (from napreg_ls); en_hv = VIN when on.
* nb: the bias cell's NMOS line (unit sg13_hv_nmos w=2u l=2u carries I_ref).
* drain: the pass device's drain alone, tied to vout by napreg_core; the
* stab bench breaks the loop there (every loop passes that wire).
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load (0.1 mA where said): gm/ID from the op's I_D/W in
* the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_pass vin vss en_hv enb_hv gate vout nb drain
* Pass PMOS, sg13_hv (thick oxide: VIN up to 1.9 V across it).
* 6 mm / 0.4 um, 600 fingers of 10 um: at VIN 1.5 V, typical, 10 mA needs
* V_SG ~0.79 V (V_SD 0.3 V still saturated with V_ov ~0.2 V); 0.1 mA sits at
* V_SG ~0.5 V (weak inversion, g_mp ~2.4 mS at 105 C, which sets the output
* pole the compensation is sized from). Minimum l keeps C_gs (~12 pF) from
* swamping the inner Miller Cc.
* table: gmid_sg13_hv_pmos.csv tt l=0.4u gm/ID 7.5 -> id_w 2.36 A/m, gm/gds 68.6
* table: gmid_sg13_hv_pmos.csv tt l=0.4u gm/ID 22.5 -> id_w 0.0529 A/m, gm/gds 142 (0.1 mA end)
*   (op 10 mA: 10.1 mA / 6000 um = 1.68 A/m, gm/ID 8.7 (device 8.7), gm/gds 99.3,
*   V_DS 0.60 V, V_DSsat 0.18 V, V_SG 0.79 V)
*   (op 0.1 mA, + 70.8 uA bleeder: 181 uA / 6000 um = 0.0301 A/m, beyond the gm/ID 22.5 row,
*   device gm/ID 23.9, gm/gds 149, V_DS 0.60 V, V_DSsat 0.10 V, V_SG 0.52 V)
*   (op VIN 1.5 V, 10 mA: V_SG 0.79 V, V_SD 0.30 V, V_DSsat 0.19 V, gm/gds 31)
XMP drain gate vin vin sg13_hv_pmos w=6000u l=0.4u ng=600
* Gate pull-up for EN low: holds V_SG = 0 so the pass leaks only (<= 0.6 uA
* at 105 C). 2u/0.45u: pulls the ~25 pF gate net to VIN in well under 1 us
* while leaking nothing when off (en_hv = VIN).
* switch: sized for on-resistance/leakage, no gm/ID row (op: off, 93.4 fA)
XMPU gate en_hv vin vin sg13_hv_pmos w=2u l=0.45u ng=1
* VOUT discharge for EN low: a long-ish NMOS whose gate is enb_hv (= VIN),
* so its current is limited by its own size: 22 uA (ss, -40 C, 1.5 V) to
* 65 uA (ff, -40 C, 1.9 V), always under the 150 uA limit (DR-7), which
* empties 50 pF from 1.2 V in 1 to 3 us. It only starts once napreg_ls has
* switched, and ea1's clamps act on the same edge with far larger devices.
* switch: sized for its discharge current limit, no gm/ID row (op: off, 7.21 fA)
XMDIS vout enb_hv vss vss sg13_hv_nmos w=1u l=2u ng=1
* Minimum load (bleeder), ~65 uA at tt: an rppd resistor from VOUT (70 squares,
* ~18.4 kohm) through a switch on the loop's enable, plus the current limit's
* VOUT diode XMA (one nb unit, below), ~70 uA in all at tt as before.
* At 0.1 mA the pass is in weak inversion and g_mp sets the pass stage's
* second pole p2; 70 uA more raises g_mp ~1.7x, which the margin at ea2's
* input needs (docs/failures.md).
* A resistor, not nb units: 14 nb units followed I_ref's spread (3.75 to
* 7.2 uA, 52 to 101 uA of bleeder) and left the macro at 232 uA at ff_hot;
* rppd spreads with its sheet and tempco only (iq_core, schematic, 0.1 mA:
* ss_cold 137, tt 168, ss_hot 162, ff_hot 211 uA against 125, 168, 174 and
* 232 uA with 14 nb units). The cost: less bleeder at ff_hot (the hot, fast
* corner, where ea2's g_m2 still follows I_ref) moves the light-load margin
* there from 51.3 to 49.9 deg (stab, 0.1 mA; ss_cold 59.3 to 60.1, tt 55.9
* to 56.1, ss_hot 56.1 to 55.2 deg).
* Off with EN low (the switch), so VOUT's discharge stays the current-limited
* XMDIS alone (DR-7).
* resistor, no gm/ID row (op 10 mA: 65.6 uA at VOUT 1.2 V, with the switch)
XRBL vout bl vss rppd w=1u l=70u b=0
* switch: sized for on-resistance, no gm/ID row (op 10 mA: V_DS 15 mV at
* 65.6 uA, 0.23 kohm in triode at V_GS = VIN, ~1 % of the resistor)
XMBS bl en_hv vss vss sg13_hv_nmos w=10u l=0.45u ng=2
*
* ---- current limit ----
* Nothing else limits the pass: VOUT shorted through 1 ohm drew 329 mA at tt
* (1.19 A peak) with the error amplifier driving the gate to its floor. The
* limit: a 1:300 copy of the pass at the same V_SG, whose current is compared
* with 16 I_ref; the excess, times 8, pulls the gate toward VIN against ea2's
* 20 uA sink. Limit = 300 x 16 x I_ref: ~25 mA at tt, ~18 (ss_cold) to
* ~37 mA (ff_hot) over I_ref's 3.75 to 7.2 uA. 16 and not 15 units: with 15
* the least of 30 mismatch samples at ss_cold gave 14.6 mA against the 15 mA
* row (short bench, sigma 1.0 mA); 17 would put isc at ff_hot near 39 mA. Below the limit every device after the
* threshold is off (op 10 mA: XMND 66 fA, XMPL 94 pA), so the loop's rows
* at 10 mA do not see it.
* Sense: two of the pass's 10 um fingers (1:300), same V_SG.
* table: gmid_sg13_hv_pmos.csv tt l=0.4u gm/ID 7.5 -> id_w 2.36 A/m, gm/gds 68.6
*   (op 10 mA: 33.9 uA / 20 um = 1.69 A/m, gm/ID 8.6, gm/gds 113, V_DS 0.71 V, V_DSsat 0.18 V;
*   op in the short, tt 1.9 V: 76.8 uA against the pass's 24.3 mA (1:316), V_DS 0.75 V, V_DSsat 0.24 V)
XMS sd gate vin vin sg13_hv_pmos w=20u l=0.4u ng=2
* Its drain sd is held near VOUT's level by the common gate XMB, whose gate
* ga is a PMOS diode XMA from VOUT: XMB is 16 XMA units, so at the trip point
* (XMB at 16 times XMA's current) sd sits at VOUT and the copy sees the
* pass's V_SD. At 0.1 to 10 mA ga sits 1 V below VOUT (XMA 2u/1u, its sink
* in triode), sd 0.1 V below it (op 10 mA: ga 0.19 V, sd 1.09 V). Shorted,
* ga falls to VSS and sd to XMB's V_SG (~1.05 V), so the copy sees 0.75 V
* where the pass sees VIN: the pass then carries ~5 % more than 300 copies.
* XMA: diode from VOUT (own n-well on VOUT), 2u/1u; its sink is one nb unit,
* the 14th unit of the former bleeder
*   (op 10 mA: 4.3 uA, V_SG 1.01 V; the sink XMAB in triode, V_DS 0.19 V)
XMA ga ga vout vout sg13_hv_pmos w=2u l=1u ng=1
XMAB ga nb vss vss sg13_hv_nmos w=2u l=2u ng=1
* XMB: 16 XMA units (own n-well on sd)
*   (ops read with 15 units: op 10 mA: 33.9 uA, V_SG 0.90 V, V_DS 1.02 V; short: 76.8 uA, V_DS 0.31 V, V_DSsat 0.29 V)
XMB sn ga sd sd sg13_hv_pmos w=32u l=1u ng=16
* Threshold: 16 nb units (16 I_ref, 82 uA at tt) from sn: below the limit
* they take the whole sense current in triode (sn near VSS, nothing else
* conducts); above it the excess lifts sn and flows in the diode XMND.
*   (ops read with 15 units: op 10 mA: 33.9 uA in triode, V_DS 0.07 V; short: 74.5 uA, V_DS 0.74 V, V_DSsat 0.27 V)
XMTH sn nb vss vss sg13_hv_nmos w=32u l=2u ng=16
* Excess x2 (XMND:XMNM 1:2) into the PMOS diode XMPD, x4 (XMPD:XMPL 1:4)
* into the gate: 8 times the excess. ea2's sink (4 I_ref) then sets the
* excess the limit settles at: 20 uA / 8 = 2.5 uA, ~3 % over the threshold.
* By hand, 8 x g_m(copy) ~5 mS on the ~30 pF gate (C_gs, and Cc to a
* shorted VOUT) puts the limit loop's crossover near 25 MHz, under the sn
* and dp poles; no AC run of this loop was made. What was run: the short's
* settled current shows no ringing (short bench, every corner: VOUT's
* greatest value over the last 5 us equals its mean to 4 digits) and VOUT
* falls monotonically on the overload ramp (scratch run, ss_cold 1.9 V).
* switch-like sizes, no gm/ID rows (off below the limit):
*   (op in the short: XMND 2.4 uA, XMNM 4.9 uA, XMPL 19.5 uA, V_SG 0.87 V)
XMND sn sn vss vss sg13_hv_nmos w=2u l=1u ng=1
XMNM dp sn vss vss sg13_hv_nmos w=4u l=1u ng=2
XMPD dp dp vin vin sg13_hv_pmos w=2u l=0.5u ng=1
XMPL gate dp vin vin sg13_hv_pmos w=8u l=0.5u ng=4
* Estimated wire and n-well loads of the limit's inner nodes (the kit's MOS
* model carries no n-well capacitance; this cell is not drawn): sd holds
* XMB's own n-well (16 fingers, ~200 um2) and its route, ga the route to
* XMB's gates, sn and dp short routes. Without them ngspice stopped
* ('timestep too small') at ga in a wake crossing (tt devices, best-case
* passives, 10 mA, make crossings, 2026-12-24).
XCWSD sd vss cparasitic c=40f
XCWGA ga vss cparasitic c=10f
XCWSN sn vss cparasitic c=10f
XCWDP dp vss cparasitic c=5f
* On-die decoupling of VOUT inside the macro: 20 pF (4 x 51.6 um squares of
* cap_cmim, the area freed by Cc's and Cm's removed squares), beside the
* load's 50 pF. It carries a 100 ns load release: 10 -> 0.1 mA lifts VOUT to
* 1.281 V against 1.314 V without it (ss_cold, VIN 1.9 V, tran bench,
* schematic); rejection above f_u does not follow C_L here (the current
* buffer holds VOUT to XM9's gate), and the margins stay 66 to 75 deg (stab,
* schematic, four corners).
XCDEC1 vout vss cap_cmim w=51.6u l=51.6u
XCDEC2 vout vss cap_cmim w=51.6u l=51.6u
XCDEC3 vout vss cap_cmim w=51.6u l=51.6u
XCDEC4 vout vss cap_cmim w=51.6u l=51.6u
.ends napreg_pass
