* napreg_ea2: second stage of the error amplifier (non-inverting n1 -> gate).
* An NMOS common source (gate at n1) whose drain current a PMOS mirror turns
* into the pass gate's pull-up, against a cascoded NMOS sink. The PMOS mirror
* ties the gate to VIN and the cascoded sink keeps it from ground, so the
* gate follows VIN: most of the native supply rejection.
* Bias: at gate nb the unit sg13_hv_nmos w=2u l=2u carries I_ref (~5 uA);
* nc is the NMOS cascode line for w=2u l=1u cascodes on such units.
.subckt napreg_ea2 vin vss en_hv enb_hv pb nb nc n1 gate
* Common source: the same device as ea1's mirror (4u/2u), so with n1 at n1d's
* level it carries ea1's 10 uA side current: no systematic offset.
XM5 d5 n1 vss vss sg13_hv_nmos w=20u l=1u ng=4
* PMOS mirror 1:2 (M6 diode, M7 two of M6's fingers): M7 gives 20 uA into the
* gate at balance; g_m2 = 2 g_m5 ~0.3 mS (architecture: ~0.3 mS). l=1u keeps
* M7's output resistance high against the cascoded sink (gate follows VIN)
* while the d5 pole g_m6/C stays far above the loop's crossover.
XM6 d5 d5 vin vin sg13_hv_pmos w=4u l=1u ng=1
XM7 gate d5 vin vin sg13_hv_pmos w=8u l=1u ng=2
* Cascoded sink: 4 nb units (20 uA) under 4 nc cascodes. Equals M7's current
* at balance, both derived from I_ref. The cascode lifts the sink's output
* resistance so the gate follows VIN (PSR), and keeps the gate from being
* slammed low: its pull-down is its bias, 20 uA (DR-6).
XM8 s8 nb vss vss sg13_hv_nmos w=8u l=2u ng=4
XM9 gate nc s8 vss sg13_hv_nmos w=8u l=1u ng=4
* EN low: d5 to VIN so M7 is firmly off (the bias lines are already off).
XMPU d5 en_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1
* Estimated wire load on d5 (short, inside the stage).
XCW1 d5 vss cparasitic c=5f
.ends napreg_ea2
