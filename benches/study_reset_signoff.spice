reset check: does a sample keep its mismatch across alterparam and reset under signoff?
* Study deck (issue 6, note on reset). Run from a scratch copy of the project whose
* configuration lists nmir14_x1 and this deck as bench "rs" (include the limits file,
* [library] as in signoff/rx.toml, [[bench]] name = "rs"), then:
*   signoff sim CONFIG rs --corner tt_0 --samples 3
* ratio_a and ratio_c are the same operating point before and after two resets; equal
* spreads over the samples mean each sample kept its mismatch.
.param ib = 40n
Vdd vdd 0 {vdd}
Iin vdd in DC {ib}
Vo out 0 0.6
Xdut in out 0 nmir14_x1
.control
op
let r1 = -i(vo)/(4*40n)
echo "ratio_a = $&r1"
alterparam ib = 20n
reset
op
let r2 = -i(vo)/(4*20n)
echo "ratio_b = $&r2"
alterparam ib = 40n
reset
op
let r3 = -i(vo)/(4*40n)
echo "ratio_c = $&r3"
.endc
.end
