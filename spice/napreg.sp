* napreg: top level. Wires the cells; .included by every bench, never listed
* to signoff (its leaf cells are, in signoff/napreg.toml).
* Pins: VIN (1.5-1.9 V analog rail), VSS, VDDD (1.2 V logic), VREF (0.6 V),
* EN (VDDD logic), CLK (156.25 MHz, the PG filter's clock), VOUT (1.2 V), PG
* (VDDD logic).
* Two levels: napreg_core is every analog block, whose PG output is the
* comparator's pg_raw (the filter's input; its clk port is not connected
* inside); napreg is the macro, napreg_core with the PG filter napreg_pgf on
* VDDD (the synthesised netlist as the kit's cell transistors, built from
* rtl/napreg_pgf.sv by `make pgf`). Benches whose run has no logic acting
* (CLK held low, PG not read) instantiate napreg_core; wake and func carry the
* filter as a co-simulation of the same RTL (benches/pgf_cosim.inc); iq and pd
* carry napreg, cell transistors and all.
.include napreg_ea.sp

* napreg_core: the whole regulator with the loop's four joints brought out
* as ports, so that benches can break the loop (stab) or disconnect the FFC
* (psr): vdiv is the divider's input (napreg ties it to vout), ffco the FFC's
* output (tied to fb), n1e2 ea2's input (tied to n1), vpd the pass device's
* drain (tied to vout). No element differs.
.subckt napreg_core vin vss vddd vref en clk vout pg vdiv fb ffco n1 n1e2 vpd
XLS en vddd vin vss en_hv enb_hv napreg_ls
XBIAS vin vss en_hv enb_hv pb nb nc pc napreg_bias
* VREF-present detector: vrok is high when EN is high and VREF is present,
* ssr its complement. The loop (error amplifier and pass device) is enabled
* by vrok/ssr in place of en_hv/enb_hv, and ssr also resets the soft start:
* while VREF is absent the loop is powered down (VOUT discharged), and when
* VREF arrives the loop starts as after EN, from a ramp at 0. The bias cell,
* the detector, the FFC and the comparator run on EN alone. vrok also holds
* the comparator's down-shift (PG low while VREF is absent).
XVDET vin vss en_hv enb_hv pb vref ssr vrok napreg_vdet
XEA vin vss vrok ssr ssr pb nb nc fb vref vout gate n1 n1e2 napreg_ea
XFFC vin vss nb ffco napreg_ffc
XDIV vdiv vss fb pgtap napreg_div
XPASS vin vss vrok ssr gate vout nb vpd napreg_pass
* the comparator's decision, shifted down to VDDD: the PG filter's input
XPGC vin vddd vss en_hv enb_hv pb nb pgtap vref vrok pg napreg_pgc
* Estimated wire loads of the nets between blocks (kit wire-load element):
* VOUT and fb routes across the core, bias lines fanning out to the blocks,
* EN lines to every power-down switch.
XCW1 vout vss cparasitic c=100f
XCW2 fb vss cparasitic c=10f
XCW3 pgtap vss cparasitic c=10f
XCW4 pb vss cparasitic c=30f
XCW5 nb vss cparasitic c=30f
XCW6 nc vss cparasitic c=20f
XCW7 pc vss cparasitic c=10f
XCW8 en_hv vss cparasitic c=40f
XCW9 enb_hv vss cparasitic c=40f
* the detector's two outputs, the loop's enable lines (to the power-down
* switches of ea1, ea2 and the pass device, and to the comparator)
XCW10 ssr vss cparasitic c=40f
XCW11 vrok vss cparasitic c=40f
* the pass gate: ea2's output routed ~200 um to the pass array
XCW12 gate vss cparasitic c=40f
* pg (the comparator's down-shifted decision, pg_raw in napreg): its route
* to the PG filter's input; without it the down-shift's output inverter
* drives a node with no capacitance at all (the kit's devices carry no
* drain areas here) in benches that end at this port
XCW13 pg vss cparasitic c=10f
.ends napreg_core

.subckt napreg vin vss vddd vref en clk vout pg
X0 vin vss vddd vref en clk vout pg_raw vout fb fb n1 n1 vout napreg_core
* PG filter on VDDD: CLK stopped at its pin by EN, cleared without CLK by EN
* low and pg_raw low, PG high once pg_raw has held high for its release window
XPGF vddd vss clk en pg_raw pg napreg_pgf
.ends napreg
