v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swing  output span of the open-loop DC transfer} -600 -560 0 0 0.5 0.5 {}
T {INP is swept 50 mV either side of INN, and the span ends where dV(OUT)/dV(INP) falls to 100, the 40 dB of the dc_gain row} -600 -520 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -80 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} 0 80 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 -30 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -80 30 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -30 -80 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -600 250 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 220 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {gnd.sym} -600 280 0 0 {name=l8 lab=0}
C {isource.sym} -480 250 0 0 {name=Ibias value=5u}
C {lab_pin.sym} -480 220 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -480 280 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -360 250 0 0 {name=Vinn value=0.9 savecurrent=false}
C {lab_pin.sym} -360 220 0 0 {name=l11 sig_type=std_logic lab=INN}
C {gnd.sym} -360 280 0 0 {name=l12 lab=0}
C {vsource.sym} -240 250 0 0 {name=Vinp value=0.9 savecurrent=false}
C {lab_pin.sym} -240 220 0 0 {name=l13 sig_type=std_logic lab=INP}
C {gnd.sym} -240 280 0 0 {name=l14 lab=0}
C {capa.sym} 360 250 0 0 {name=CL value=1p m=1}
C {lab_pin.sym} 360 220 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {gnd.sym} 360 280 0 0 {name=l16 lab=0}
C {code_shown.sym} -600 -440 0 0 {name=control only_toplevel=false value="
.control
dc Vinp 0.85 0.95 50u
let gain = deriv(v(out))
let last = length(gain) - 1
let edge = 100
let peaked = (vecmax(gain) gt edge) & (gain[0] lt edge) & (gain[last] lt edge)

* no figure unless the gain rises above and falls below the dc_gain limit
if peaked
  meas dc low_v find v(out) when gain=$&edge rise=1
  meas dc high_v find v(out) when gain=$&edge fall=last
  let swing_v = high_v - low_v
  echo swing_v = $&swing_v
else
  echo swing failed: the gain does not cross the dc_gain limit inside the sweep
end
.endc
"}
