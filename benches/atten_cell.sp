* atten_cell: the gain-control attenuator alone between two 70 ohm ports, 16 states, 2.40 to 2.50 GHz
.include spice/ind_q12.spice
.include spice/island_pw2dn.spice
.include spice/attenuator.spice

* SUPPLY
* As benches/sparams.sp: 1 nH and 0.5 ohm from the source, and the macro's own 40 pF decoupling (its
* Xdec), which closes the islands' RF return through the deep n-well
Vdd vsup 0 dc {vdd}
Lsup vsup vsupl 1n
Rsup vsupl vdd 0.5
Xdec vdd 0 sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=16

* GATE DRIVERS
* One sw_driver a switch group, as the macro will have them, each fed an ideal logic level. The driver
* inverts: its input is low for a switch that is on. State 0: every bypass on, every shunt off.
Vb0 ib0 0 dc 0
Vs0 is0 0 dc {vdd}
Vb1 ib1 0 dc 0
Vs1 is1 0 dc {vdd}
Vb2 ib2 0 dc 0
Vs2 is2 0 dc {vdd}
Vb3 ib3 0 dc 0
Vs3 is3 0 dc {vdd}
Xdb0 ib0 g0b vdd 0 sw_driver
Xds0 is0 g0s vdd 0 sw_driver
Xdb1 ib1 g1b vdd 0 sw_driver
Xds1 is1 g1s vdd 0 sw_driver
Xdb2 ib2 g2b vdd 0 sw_driver
Xds2 is2 g2s vdd 0 sw_driver
Xdb3 ib3 g3b vdd 0 sw_driver
Xds3 is3 g3s vdd 0 sw_driver

* PORTS
* 70 ohm, the line's impedance on both sides of the block in the macro
Vp1 prt1 0 dc 0 ac 1 portnum 1 z0 70
Vp2 prt2 0 dc 0 ac 1 portnum 2 z0 70
Xdut prt1 prt2 g0b g0s g1b g1s g2b g2s g3b g3s vdd 0 attenuator

.csparam vddv = {vdd}
.option keepopinfo

.control
set filetype=ascii
set appendwrite
shell rm -f atten_cell.raw
foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * STATE BITS: bit x high puts its pad in (bypass off, shunt on)
  let a0 = $st - 2*floor($st/2)
  let a1 = floor($st/2) - 2*floor($st/4)
  let a2 = floor($st/4) - 2*floor($st/8)
  let a3 = floor($st/8)
  let vb0 = a0*vddv
  let vs0 = (1 - a0)*vddv
  let vb1 = a1*vddv
  let vs1 = (1 - a1)*vddv
  let vb2 = a2*vddv
  let vs2 = (1 - a2)*vddv
  let vb3 = a3*vddv
  let vs3 = (1 - a3)*vddv
  alter vb0 dc = $&vb0
  alter vs0 dc = $&vs0
  alter vb1 dc = $&vb1
  alter vs1 dc = $&vs1
  alter vb2 dc = $&vb2
  alter vs2 dc = $&vs2
  alter vb3 dc = $&vb3
  alter vs3 dc = $&vs3

  * S-PARAMETERS
  sp lin 11 2.40e9 2.50e9
  let state = $st + 0*real(frequency)
  write atten_cell.raw frequency state s_1_1 s_2_1 s_1_2 s_2_2

  * GATE LEVELS, from the operating point that sp kept (the plot before it)
  setplot previous
  let state = $st
  let vdd = v(vdd)
  let g0b = v(g0b)
  let g0s = v(g0s)
  let g1b = v(g1b)
  let g1s = v(g1s)
  let g2b = v(g2b)
  let g2s = v(g2s)
  let g3b = v(g3b)
  let g3s = v(g3s)
  write atten_cell.raw state vdd g0b g0s g1b g1s g2b g2s g3b g3s
  destroy all
end
echo "atten_cell: 16 states written to atten_cell.raw"
.endc
.end
