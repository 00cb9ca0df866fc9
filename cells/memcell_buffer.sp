* unity-gain buffer that holds a switch middle node at the stored voltage
* Complementary inputs: at ss and 1.62 V neither pair alone covers 0.45 to 1.3 V.
.subckt memcell_buffer IN INN OUT VBN VBP VDD VSS
XM1 NA IN TN VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; deep weak inversion (gm/ID 25), works down to 0.6 V at ss
XM2 OUT INN TN VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XM1
XM3 NA NA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 18 at 0.1 uA
XM4 OUT NA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XM3
XM5 TN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 0.2 uA from the bias line
XM6 PA IN TP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion, works up to 0.6 V at ss
XM7 OUT INN TP VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XM6
XM8 PA PA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 20 at 0.05 uA
XM9 OUT PA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XM8
XM10 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 0.05 uA from the bias line

* tail capacitors
* When the bias lines turn off, the tail devices' gate charge lands on the floating tails.
* On 30 fF it lifted TP 0.18 V above VDD, over 1.98 V across the input devices.
XCT1 TP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, the kick stays under 25 mV
XCT2 TN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; as XCT1
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, unity gain near 2 MHz
.ends memcell_buffer
