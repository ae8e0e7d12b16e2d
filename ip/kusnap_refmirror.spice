* kusnap reference mirror
.subckt kusnap_refmirror vdd vss vbp vbn vr iout

* 1:8 nfet pair
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2 keeps the pair offset near 1 mV
xn2a vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k device, one unit of eight
xn2b vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2e vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2f vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2g vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2h vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1:1 pfet mirror
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ w/l 8 leaves the k device 0.12 V of vds at ss, 0.57 V, 0 c
xp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* output device
xp3 iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ the mirror's length, so no threshold offset moves its ratio across process corners; w/l 24 gives about 3 times the branch current, which feeds the wider dac input diode
.ends kusnap_refmirror
