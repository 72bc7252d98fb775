* the clock must be parked low in power-down, as the buffer does. with clk low, x and y
* are driven and qb is the only floating node, so pd forces qb low.
* a clock edge couples through a clocked device's overlap into any node it leaves floating,
* 0.1 to 0.3 V past a rail at ff, -40 C. the clocked pfet of the first stage therefore sits at
* vdd, so a1 floats only while clk is high, b2 is precharged with y rather than left to fall
* below vss, and qb has a weak keeper, off in power-down.
* the stages are sized for the drawn block, whose wiring puts 2 to 9 fF on each node, and
* it still divides at ss with 4 fF more on x, y and qb.
.subckt vco_div2 clk out pd vdd vss

* first stage
xp1a a1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two pfets in series, twice the nfet
xp1b x qb a1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xp1a
xn1 x qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on qb

* second stage
xp2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ precharges y within half a 2.8 GHz period at ss
xn2a y x b2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evaluates y within half a period at ss, 85 C
xn2b b2 clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xn2a
xpb2 b2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; without it a falling clock took b2 to -0.24 V with y high

* third stage
xp3 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized against xn3a and xn3b for an output duty near 50%; l=0.18 because it is off across the supply in power-down
xn3a qb clk b3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one step slower than xp3, sized down to match its edge
xn3b b3 y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xn3a

* keeper
xkq qb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds qb high while clk is low; weak, so xn3a and xn3b still pull qb down at ss

* power-down clamp
xnpd qb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds a node with no current

* output inverter
xno out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 30 fF with edges under 200 ps at tt, enough at 1.4 GHz
xpo out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, on in power-down
.ends vco_div2
