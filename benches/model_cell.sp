* model_cell: one cell of the extracted switch array as a 3-port (A, B, M) in each mode
.include @HEADER@
.include @NETLIST@
.include @PROBE@

* SUPPLY AND DRIVER INPUTS
* The drivers invert: an input at 0 V turns its switch on.
Vdd vdd 0 dc {vdd}
Vn1 n1 0 dc 0
Vn2 n2 0 dc 0
@DRIVERS@

* PORTS OF THE CELL UNDER TEST
* Every other line node sits at 0 V, as the lines hold them at DC.
Va pa 0 dc 0 ac 1
Vb pb 0 dc 0 ac 0
Vm pm 0 dc 0 ac 0
Xsa @LINE_A@
+ @LINE_B@
+ @GATES@
+ wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13
+ wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13
+ vdd 0 pm switch_array_probe
Xw wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wa9 wa10 wa11 wa12 wa13
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13
+ wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13
+ vdd 0 array_wells

.csparam vddv = {vdd}

.control
set filetype=ascii
set appendwrite
shell rm -f model_cell.raw
* MODES: 0 connection, 1 propagation, 2 short
foreach mode 0 1 2
  if $mode = 0
    let in1 = 0
    let in2 = vddv
  end
  if $mode = 1
    let in1 = vddv
    let in2 = 0
  end
  if $mode = 2
    let in1 = 0
    let in2 = 0
  end
  alter vn1 dc = $&in1
  alter vn2 dc = $&in2
  op
  let mode = $mode
  let vdd = v(vdd)
  let gate1 = v(g1_@CELL@)
  let gate2 = v(g2_@CELL@)
  write model_cell.raw mode vdd gate1 gate2
  foreach port 1 2 3
    let da = 0
    let db = 0
    let dm = 0
    if $port = 1
      let da = 1
    end
    if $port = 2
      let db = 1
    end
    if $port = 3
      let dm = 1
    end
    alter va ac = $&da
    alter vb ac = $&db
    alter vm ac = $&dm
    ac lin 11 2.40e9 2.50e9
    let mode = $mode + 0*real(frequency)
    let drive = $port + 0*real(frequency)
    let ia = -i(va)
    let ib = -i(vb)
    let im = -i(vm)
    write model_cell.raw frequency mode drive ia ib im
  end
  destroy all
end
echo "model_cell: 3 modes written to model_cell.raw"
.endc
.end
