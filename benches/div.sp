* napreg bench div: the output divider alone at VOUT 1.2 V (.op)
* VOUT is a 1.2 V source; fb and pgtap are unloaded (in the macro fb drives
* ea1's gate and takes the FFC's DC-cancelled current; pgtap a comparator gate).
* Prints the fb ratio's error against 1/2, the pgtap ratio (20/38 = 0.5263
* by design) and the string's current (budget 10 uA).
VVOUT vout 0 dc 1.2
XDIV vout 0 fb pgtap napreg_div
.control
set num_threads=1
save v(vout) v(fb) v(pgtap) i(vvout)
op
let vo = v(vout)
if abs(vo - 1.2) > 1e-3
  echo "ERROR: div: VOUT not at 1.2 V ($&vo V)"
  quit 1
end
let ratio = v(fb) / vo
let err = abs(ratio / 0.5 - 1) * 100
let pgr = v(pgtap) / vo
let iua = -i(vvout) * 1e6
if iua < 1 | iua > 100
  echo "ERROR: div: string current $&iua uA is off its 10 uA"
  quit 1
end
echo "div_ratio = $&ratio"
echo "div_ratio_err_pct = $&err"
echo "pgtap_ratio = $&pgr"
echo "div_current_ua = $&iua"
.endc
.end
