* direct_pfet.spice   operating point and small-signal currents of a swept pfet
* one inner finger of 4 um at L 0.5 um, so its drain and source are half columns of 0.145 um
* Vsg 1.2 V, Vsd 0.9 V with source and n-well on a 1.8 V supply
Vsupply supply 0 1.8
Vgate   gate   0 0.6
Vdrain  drain  0 0.9
X1 drain gate supply supply sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
+ ad='W * 0.145' as='W * 0.145' pd='W + 0.29' ps='W + 0.29'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* Vsg 0.8 V, Vsd 0.9 V, one copy per terminal driven at 1 kHz
Vg3 g3 0 dc 1.0 ac 1
Vd3 d3 0 dc 0.9
Vs3 s3 0 dc 1.8
Vb3 b3 0 dc 1.8
X3 d3 g3 s3 b3 sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
+ ad='W * 0.145' as='W * 0.145' pd='W + 0.29' ps='W + 0.29'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vg4 g4 0 dc 1.0
Vd4 d4 0 dc 0.9 ac 1
Vs4 s4 0 dc 1.8
Vb4 b4 0 dc 1.8
X4 d4 g4 s4 b4 sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
+ ad='W * 0.145' as='W * 0.145' pd='W + 0.29' ps='W + 0.29'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vg5 g5 0 dc 1.0
Vd5 d5 0 dc 0.9
Vs5 s5 0 dc 1.8 ac 1
Vb5 b5 0 dc 1.8
X5 d5 g5 s5 b5 sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
+ ad='W * 0.145' as='W * 0.145' pd='W + 0.29' ps='W + 0.29'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Vg6 g6 0 dc 1.0
Vd6 d6 0 dc 0.9
Vs6 s6 0 dc 1.8
Vb6 b6 0 dc 1.8 ac 1
X6 d6 g6 s6 b6 sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
+ ad='W * 0.145' as='W * 0.145' pd='W + 0.29' ps='W + 0.29'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
op
let drain_current = i(Vdrain)
print drain_current

* the swept bias
let op_id = @m.x1.msky130_fd_pr__pfet_01v8[id]
let op_gm = @m.x1.msky130_fd_pr__pfet_01v8[gm]
let op_gds = @m.x1.msky130_fd_pr__pfet_01v8[gds]
let op_gmbs = @m.x1.msky130_fd_pr__pfet_01v8[gmbs]
let op_vdsat = @m.x1.msky130_fd_pr__pfet_01v8[vdsat]
let op_vth = @m.x1.msky130_fd_pr__pfet_01v8[vth]
let op_cgg = @m.x1.msky130_fd_pr__pfet_01v8[cgg]
let op_cgs = @m.x1.msky130_fd_pr__pfet_01v8[cgs]
let op_cgd = @m.x1.msky130_fd_pr__pfet_01v8[cgd]
let op_cgso = @m.x1.msky130_fd_pr__pfet_01v8[cgso]
let op_cgdo = @m.x1.msky130_fd_pr__pfet_01v8[cgdo]
let op_cgbo = @m.x1.msky130_fd_pr__pfet_01v8[cgbo]
let op_cbd = @m.x1.msky130_fd_pr__pfet_01v8[cbd]
let op_capbd = @m.x1.msky130_fd_pr__pfet_01v8[capbd]
let op_csb = @m.x1.msky130_fd_pr__pfet_01v8[csb]
let op_capbs = @m.x1.msky130_fd_pr__pfet_01v8[capbs]
print op_id op_gm op_gds op_gmbs op_vdsat op_vth op_cgg op_cgs op_cgd op_cgso op_cgdo op_cgbo op_cbd op_capbd op_csb op_capbs

* the small-signal bias
let ac_id = @m.x3.msky130_fd_pr__pfet_01v8[id]
let ac_gm = @m.x3.msky130_fd_pr__pfet_01v8[gm]
let ac_gds = @m.x3.msky130_fd_pr__pfet_01v8[gds]
let ac_gmbs = @m.x3.msky130_fd_pr__pfet_01v8[gmbs]
let ac_vdsat = @m.x3.msky130_fd_pr__pfet_01v8[vdsat]
let ac_vth = @m.x3.msky130_fd_pr__pfet_01v8[vth]
let ac_cgg = @m.x3.msky130_fd_pr__pfet_01v8[cgg]
let ac_cgs = @m.x3.msky130_fd_pr__pfet_01v8[cgs]
let ac_cgd = @m.x3.msky130_fd_pr__pfet_01v8[cgd]
let ac_cgso = @m.x3.msky130_fd_pr__pfet_01v8[cgso]
let ac_cgdo = @m.x3.msky130_fd_pr__pfet_01v8[cgdo]
let ac_cgbo = @m.x3.msky130_fd_pr__pfet_01v8[cgbo]
let ac_cbd = @m.x3.msky130_fd_pr__pfet_01v8[cbd]
let ac_capbd = @m.x3.msky130_fd_pr__pfet_01v8[capbd]
let ac_csb = @m.x3.msky130_fd_pr__pfet_01v8[csb]
let ac_capbs = @m.x3.msky130_fd_pr__pfet_01v8[capbs]
print ac_id ac_gm ac_gds ac_gmbs ac_vdsat ac_vth ac_cgg ac_cgs ac_cgd ac_cgso ac_cgdo ac_cgbo ac_cbd ac_capbd ac_csb ac_capbs

ac lin 1 1e3 1e3
let omega = 2 * pi * 1e3
let cgg_ac = -imag(i(Vg3)) / omega
let cgs_ac = imag(i(Vg5)) / omega
let cgd_ac = imag(i(Vg4)) / omega
let cdb_ac = imag(i(Vb4)) / omega
let csb_ac = imag(i(Vs6)) / omega
print cgg_ac cgs_ac cgd_ac cdb_ac csb_ac
.endc
.end
