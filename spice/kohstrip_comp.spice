.subckt kohstrip_comp_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kohstrip_comp_inv

.subckt kohstrip_comp_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kohstrip_comp_nand2

.subckt kohstrip_comp vdd vss out vth cmp hit hit_clr ib_cmp

* bias from ib_cmp
* 5 uA diode, lvt keeps ib_cmp 0.5 to 0.7 V below vdd
xmb ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=6 ad=2.2 as=2.2 pd=16.7 ps=16.7
* 20 uA tail, four times the diode, still 0.22 V across it at 0.8 V input, 1.62 V and -20 C
xmt tail ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=8.7 as=8.7 pd=66.96 ps=66.96

* input pair
* 40 um2 each for offset, gm/id near 16 at 10 uA
xm1 da out tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64
xm2 db vth tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64

* diode loads
* plain diodes never latch the idle side at 0 V, so it recovers within a few ns
* lvt, so that da and db sit low enough to keep the input pair saturated with out at vref_out
* at ff, 85 c and 1.62 v; a standard diode left xm1 15 mv into triode there
xm3 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.74 ps=7.74
xm4 db db vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.74 ps=7.74

* hysteresis current
* two units in series give about 0.4 uA, so 2 ih/gm is near 4.5 mV
xmh1 steer ib_cmp hstack vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=1 ad=1.68 as=1.68 pd=12.2 ps=12.2
xmh2 hstack ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=1 ad=1.68 as=1.68 pd=12.2 ps=12.2
* steering to the side that holds the present decision, lvt to conduct from a 0.7 V source
xsa da above steer vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb db below steer vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage
* 1:1 copies of the load currents, up to 20 uA, of the loads' own type
xm7 dc da vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.74 ps=7.74
xm8 o1 db vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=0.87 pd=7.74 ps=7.74
xm9 dc dc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xm10 o1 dc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* output buffers
xi1 o1 above vdd vss kohstrip_comp_inv
xi2 above below vdd vss kohstrip_comp_inv
xi3 below cmp vdd vss kohstrip_comp_inv

* hit latch, clear dominant
xi4 hit_clr clear_n vdd vss kohstrip_comp_inv
xg1 above clear_n set_n vdd vss kohstrip_comp_nand2
xg2 set_n held_n held vdd vss kohstrip_comp_nand2
xg3 clear_n held held_n vdd vss kohstrip_comp_nand2
xi5 held_n hit vdd vss kohstrip_comp_inv
.ends kohstrip_comp
