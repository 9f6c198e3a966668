* well_nodeset: operating-point start for the whole macro
* With these, and gmin steps of 1.5, no iterate takes a varactor past the range of the kit's cosh.
.nodeset v(xdut.vb)={0.65*vdd}
.nodeset v(xdut.xtr.xan0.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan0.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan1.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan1.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan2.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan2.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan3.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan3.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan4.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan4.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan5.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan5.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan6.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan6.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan7.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan7.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan8.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan8.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan9.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan9.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan10.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan10.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan11.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan11.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan12.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan12.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan13.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xan13.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn0.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn0.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn1.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn1.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn2.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn2.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn3.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn3.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn4.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn4.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn5.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn5.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn6.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn6.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn7.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn7.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn8.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn8.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn9.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn9.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn10.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn10.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn11.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn11.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn12.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn12.xt.xv1.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn13.xt.xv0.p2)={0.65*vdd}
.nodeset v(xdut.xtr.xbn13.xt.xv1.p2)={0.65*vdd}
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
