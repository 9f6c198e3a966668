* lmatch_cap: series capacitance and plate strays of the drawn L-match capacitor at 2.45 GHz
* The extracted cell as a two-port to VSS. Driving one port with the other shorted gives a column of
* Y: the series capacitance is -Im(Y21) / omega, and each plate's stray to VSS is Im(Yii + Yji) / omega,
* so neither stray counts in the series figure.

* DESIGN VALUE, ONCE
* The L-match's series reactance at 2.45 GHz, re-centred on the port side's strays (spice/lmatch.spice,
* design note 21): 24.1 ohm, C = 1 / (omega X) = 2.70 pF. A re-centred match changes these two numbers.
.csparam f0 = 2.45e9
.csparam x_series = 24.06

Vp p50 0 dc 0 ac 1
Vl pl 0 dc 0 ac 0
Xc p50 pl 0 lmatch_cap

.control
* PORT 1 (P50, top plate) DRIVEN, PORT 2 SHORTED
ac lin 1 $&f0 $&f0
let w0 = 2 * pi * f0
let c_design = 1 / (w0 * x_series)
* current into the cell at each port: each source's current flows from + to - through it
let y11 = -i(vp) / v(p50)
let y21 = -i(vl) / v(p50)
let c_pf = -imag(y21) / w0 * 1e12
let c_design_pf = c_design * 1e12
let c_dev_pct = (c_pf / c_design_pf - 1) * 100
let c_p50_ff = imag(y11 + y21) / w0 * 1e15
echo "c_series_pf = $&c_pf"
echo "c_design_pf = $&c_design_pf"
echo "c_dev_pct = $&c_dev_pct"
echo "c_p50_vss_ff = $&c_p50_ff"
* PORT 2 (PL, bottom plate) DRIVEN, PORT 1 SHORTED: the other column, and the same series figure
alter vp acmag = 0
alter vl acmag = 1
ac lin 1 $&f0 $&f0
let w0 = 2 * pi * f0
let y22 = -i(vl) / v(pl)
let y12 = -i(vp) / v(pl)
let c_rev_pf = -imag(y12) / w0 * 1e12
let c_pl_ff = imag(y22 + y12) / w0 * 1e15
echo "c_series_reverse_pf = $&c_rev_pf"
echo "c_pl_vss_ff = $&c_pl_ff"
.endc
.end
