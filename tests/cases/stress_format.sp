binary raw file of two stages, with stand-ins named as the kit's devices
* the measurement tests run this deck to read what ngspice itself writes
.subckt sky130_fd_pr__nfet_01v8 d g s b
m1 d g s b nmos1 w=1u l=0.15u
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b
m1 d g s b pmos1 w=2u l=0.15u
.ends sky130_fd_pr__pfet_01v8
.model nmos1 nmos level=1 vto=0.5 kp=200u
.model pmos1 pmos level=1 vto=-0.5 kp=100u

.subckt stage in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8
xp out in vdd vdd sky130_fd_pr__pfet_01v8
cload out vss 5f
.ends stage

.subckt pair in out vdd vss
xfirst in mid vdd vss stage
xsecond mid out vdd vss stage
.ends pair

vdd vdd 0 1.8
vin in 0 pulse(0 1.8 1n 100p 100p 2n 4n)
xdut in out vdd 0 pair
.control
set filetype=binary
tran 10p 10n
write format_stress.raw
.endc
.end
