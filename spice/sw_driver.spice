* sw_driver: the inverter that drives one switch gate (through the gate resistor in the switch block).
*
* The decoder gives it the complement of "switch on", so OUT is VDD for an on switch and 0 for an off
* one. Load: one or two gate resistors (2 to 5 kohm) into up to 0.84 pF of gate (SW1a and
* SW1b share a driver). The driver's own output resistance adds to the gate resistor in the gate time
* constant, so it is kept to a tenth of it:
*   MN: nfet_01v8 W = 2 um, L = 0.15 um: about 0.4 kohm at Vgs = 1.8 V (764 ohm um / 2 um).
*   MP: pfet_01v8 W = 4 um, L = 0.15 um: about 0.5 kohm (the pfet has about half the nfet's mobility).
* Its input (from a kit cell of the decoder) sees about 10 fF. At rest it draws only leakage, a few pA:
* the quiescent-current row allows 1 uA for 32 drivers, the decoder and the array.
* Ports: IN OUT VDD VSS.
.subckt sw_driver IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sw_driver
