* napreg model bench: the PG comparator's inputs, for the model (model/).
* The comparator's PMOS pair (80u/1u, weak inversion, n-well on its common
* source, tail from pb) hangs on the divider's PG tap and on VREF; its
* common source moves with VIN (the tail runs near triode at VIN 1.5 V), and
* the pair's gate capacitance carries that into the tap, one rppd unit from
* fb. Run by the model bench (model/bench.py), which puts .param op_* lines
* (the whole regulator's operating point: psr bench, run 1, same corner,
* 10 mA) after the title. Every input is held at that point by a source
* (en_hv and vrok tied to VIN, as both follow it; enb_hv at its low level;
* the state nodes start from the regulator's levels); pg_raw is free.
*   AC: each source in turn carries the drive; the currents into the tap,
*       VREF and pb (out of the block, real and imaginary) go to
*       pgc_ac_<source>.
VVIN vin 0 dc {op_vin} ac 0
VPB pb 0 dc {op_pb} ac 0
VNB nb 0 dc {op_nb}
VTAP pgtap 0 dc {op_pgtap} ac 0
VREF vref 0 dc {op_vref} ac 0
VDDDS vddd 0 dc {vddd}
VENB enb 0 dc {op_enb_hv}
X1 vin vddd 0 vin enb pb nb pgtap vref vin pg napreg_pgc
.nodeset v(x1.out)={op_pgc_out} v(x1.gb)={op_pgc_gb}
.csparam op_cs_c={op_pgc_cs} op_out_c={op_pgc_out}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let dcs = v(x1.cs) - op_cs_c
let dout = v(x1.out) - op_out_c
print dcs dout
if abs(dcs) > 2m | abs(dout) > 20m
  echo "ERROR: model_pgc: the comparator is not at the regulator's operating point"
  quit 1
end
foreach drive vvin vpb vtap vref
  alter $drive acmag = 1
  ac dec 20 10 10meg
  let pgtap_re = real(i(vtap))
  let pgtap_im = imag(i(vtap))
  let vref_re = real(i(vref))
  let vref_im = imag(i(vref))
  let pb_re = real(i(vpb))
  let pb_im = imag(i(vpb))
  set fn = pgc_ac_$drive
  wrdata $fn pgtap_re pgtap_im vref_re vref_im pb_re pb_im
  alter $drive acmag = 0
end
.endc
.end
