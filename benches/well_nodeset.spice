* Starting values for the operating point of every bench that holds the whole macro: the varactor
* wells and their bias at 0.65 vdd. Without them gmin stepping can swing a varactor's internal node
* through hundreds of volts, where the kit's charge expression overflows cosh (2 of 50 mismatch
* samples at slow); the solution is the same with them (docs/design-notes.md, note 7).
.nodeset v(xdut.vb)={0.65*vdd}
.nodeset v(xdut.xtr.xan0.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan1.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan2.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan3.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan4.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan5.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan6.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan7.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan8.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan9.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan10.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan11.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan12.w)={0.65*vdd}
.nodeset v(xdut.xtr.xan13.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn0.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn1.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn2.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn3.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn4.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn5.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn6.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn7.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn8.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn9.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn10.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn11.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn12.w)={0.65*vdd}
.nodeset v(xdut.xtr.xbn13.w)={0.65*vdd}
