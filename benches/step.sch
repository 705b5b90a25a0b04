v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {step  settling and slew of a 100 mV step in unity feedback} -600 -560 0 0 0.5 0.5 {}
T {OUT is tied to INN, and INP steps from 0.85 to 0.95 V at 10 ns and back at 160 ns} -600 -520 0 0 0.3 0.3 {}
T {settle_ns is the longer of the two edges' times from the input's 50 % point to the output's last exit from a band of 0.1 % of its step} -600 -500 0 0 0.3 0.3 {}
T {The band is centred on the operating point at the new level, so that a slow tail is not taken for settling} -600 -480 0 0 0.3 0.3 {}
T {slew_vus is the lesser of the two edges' 10-90 % slopes, 80 % of the step over the time between its 10 % and 90 % crossings} -600 -460 0 0 0.3 0.3 {}
T {There is no figure unless the output moves by 90 to 110 mV and stays inside the band from 100 ns after each edge} -600 -440 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -80 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} 0 80 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 -30 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -80 30 0 0 {name=l4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -30 -80 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -600 250 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 220 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {gnd.sym} -600 280 0 0 {name=l8 lab=0}
C {isource.sym} -480 250 0 0 {name=Ibias value=5u}
C {lab_pin.sym} -480 220 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 280 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -360 250 0 0 {name=Vinp value="pulse(0.85 0.95 10n 0.1n 0.1n 149.9n)" savecurrent=false}
C {lab_pin.sym} -360 220 0 0 {name=l11 sig_type=std_logic lab=INP}
C {gnd.sym} -360 280 0 0 {name=l12 lab=0}
C {capa.sym} 360 250 0 0 {name=CL value=1p m=1}
C {lab_pin.sym} 360 220 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {gnd.sym} 360 280 0 0 {name=l14 lab=0}
C {code_shown.sym} -600 -380 0 0 {name=control only_toplevel=false value="
.control
* final value of the rising edge
* The transient still starts from the pulse's first level of 0.85 V.
alter Vinp dc=0.95
op
let high_v = v(out)
set high_plot = $curplot

* step response, whose operating point is the falling edge's final value
tran 0.05n 310n 0 0.05n
let low_v = v(out)[0]
let high_v = \{$high_plot\}.high_v
let step_v = high_v - low_v
let band = 1e-3 * step_v
let follows = abs(step_v - 0.1) lt 0.01

* windows from the input's 50 % points
* The rising window closes 1 ns early, because OUT starts to move with the
* falling edge before the input reaches its 50 % point.
meas tran up_at when v(inp)=0.9 rise=1
meas tran down_at when v(inp)=0.9 fall=1
let up_end = down_at - 1n
let down_end = time[length(time) - 1]

* settled means inside the band from 100 ns after each edge to the window's end
let up_error = abs(v(out) - high_v)
let down_error = abs(v(out) - low_v)
let up_tail = vecmax(up_error * (time ge up_at + 100n) * (time le up_end))
let down_tail = vecmax(down_error * (time ge down_at + 100n))
let settled = (up_tail lt band) & (down_tail lt band)

* no figure unless the output follows the step and settles on both edges
if follows & settled
  meas tran up_exit when up_error=$&band cross=last from=$&up_at to=$&up_end
  meas tran down_exit when down_error=$&band cross=last from=$&down_at to=$&down_end
  let up_10 = low_v + 0.1 * step_v
  let up_90 = low_v + 0.9 * step_v
  let down_10 = high_v - 0.1 * step_v
  let down_90 = high_v - 0.9 * step_v
  meas tran up_10_at when v(out)=$&up_10 rise=1 from=$&up_at to=$&up_end
  meas tran up_90_at when v(out)=$&up_90 rise=1 from=$&up_at to=$&up_end
  meas tran down_10_at when v(out)=$&down_10 fall=1 from=$&down_at to=$&down_end
  meas tran down_90_at when v(out)=$&down_90 fall=1 from=$&down_at to=$&down_end
  let settle_ns = 1e9 * max(up_exit - up_at, down_exit - down_at)
  let slew_vus = 1e-6 * 0.8 * step_v / max(up_90_at - up_10_at, down_90_at - down_10_at)
  echo settle_ns = $&settle_ns
  echo slew_vus = $&slew_vus
else
  if follows
    echo step failed: the output does not settle to 0.1 % inside its window
  else
    echo step failed: the output does not follow the 100 mV step
  end
end
.endc
"}
