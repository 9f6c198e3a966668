* sw_driver: gate driver of one switch
.subckt sw_driver IN OUT VDD VSS
* about 0.4 kohm, a tenth of the gate resistor it drives
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the width for the pfet's mobility
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sw_driver
