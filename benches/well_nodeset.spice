* well_nodeset: operating-point start for the whole macro
* With these, and gmin steps of 1.5, no iterate takes a varactor past the range of the kit's cosh.
.nodeset v(xdut.vb)={0.65*vdd}
.nodeset v(xdut.xtr.xan0.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan1.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan2.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan3.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan4.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan5.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan6.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan7.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan8.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan9.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan10.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan11.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan12.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan13.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn0.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn1.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn2.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn3.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn4.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn5.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn6.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn7.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn8.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn9.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn10.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn11.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn12.xv.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn13.xv.p2)={0.65*vdd}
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
