v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {icmr  input common-mode range of the OTA as a unity-gain follower} -600 -560 0 0 0.5 0.5 {}
T {Vinject and Iinject break the loop between OUT and INN for Middlebrook's double injection, as in loop} -600 -520 0 0 0.3 0.3 {}
T {Vin is bisected from 0.9 V towards 0.3 V and towards VDD - 0.1 V, and a level passes when the loop gain meets the dc_gain, gbw and phase_margin rows} -600 -500 0 0 0.3 0.3 {}
T {low_v and high_v are the outermost passing levels, and low_row and high_row the row missed just outside them (1 dc_gain, 2 gbw, 3 phase_margin)} -600 -480 0 0 0.3 0.3 {}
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
C {vsource.sym} -360 250 0 0 {name=Vin value=0.9 savecurrent=false}
C {lab_pin.sym} -360 220 0 0 {name=l11 sig_type=std_logic lab=INP}
C {gnd.sym} -360 280 0 0 {name=l12 lab=0}
C {vsource.sym} 120 250 0 0 {name=Vinject value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 120 220 0 1 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 280 0 1 {name=l14 sig_type=std_logic lab=OUT}
C {isource.sym} 240 250 2 0 {name=Iinject value="dc 0 ac 0"}
C {lab_pin.sym} 240 220 0 1 {name=l17 sig_type=std_logic lab=INN}
C {gnd.sym} 240 280 0 0 {name=l18 lab=0}
C {capa.sym} 360 250 0 0 {name=CL value=1p m=1}
C {lab_pin.sym} 360 220 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {gnd.sym} 360 280 0 0 {name=l16 lab=0}
C {code_shown.sym} -600 -440 0 0 {name=control only_toplevel=false value="
.control
* Every ac run opens a plot of its own, so the search keeps its
* vectors in the op plot and returns there after each level.
op
set state = $curplot

* limits of the dc_gain, gbw and phase_margin rows
let gain_limit = 40
let unity_limit = 20e6
let margin_limit = 60

* brackets of the two edges
let steps = 8
let trials = 3 + 2 * steps
let trial = 0
let center = 0.9
let low_pass = center
let low_fail = 0.3
let high_pass = center
let high_fail = v(vdd) - 0.1
let low_row = 0
let high_row = 0
let searching = 1

* Trial 0 takes the center, trials 1 and 2 the far levels, and the
* rest halve the low bracket and then the high one.
while searching & (trial lt trials)
  let level = (low_pass + low_fail) / 2
  if trial ge 3 + steps
    let level = (high_pass + high_fail) / 2
  end
  if trial eq 0
    let level = center
  end
  if trial eq 1
    let level = low_fail
  end
  if trial eq 2
    let level = high_fail
  end
  alter @Vin[dc] = level

  * voltage injection
  alter @Vinject[acmag] = 1
  alter @Iinject[acmag] = 0
  ac dec 20 10 1e9
  let voltage_ratio = -v(out) / v(inn)
  set voltage_plot = $curplot

  * current injection
  alter @Vinject[acmag] = 0
  alter @Iinject[acmag] = 1
  ac dec 20 10 1e9
  let source_current = i(Vinject)
  let load_current = 1 - source_current

  * loop gain, combined as in loop
  let tv = \{$voltage_plot\}.voltage_ratio
  let loop_gain = (tv * source_current - load_current) / (tv * load_current + source_current + 2 * load_current)
  let loop_level = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)

  * The crossover is read only when the points above 0 dB are exactly
  * the first ones. It is interpolated in log frequency between the
  * last of them and the next.
  let gain_db = loop_level[0]
  let above = loop_level ge 0
  let points = length(above)
  let count = floor(mean(above) * points + 0.5)
  let falls = (count ge 1) & (count lt points) & (vecmax(above * (vector(points) + 1)) eq count)
  let unity_hz = 0
  let pm_deg = 0
  if falls
    let before = count - 1
    let share = loop_level[before] / (loop_level[before] - loop_level[count])
    let frequency_log = ln(real(frequency))
    let unity_hz = exp(frequency_log[before] + share * (frequency_log[count] - frequency_log[before]))
    let pm_deg = 180 + loop_phase[before] + share * (loop_phase[count] - loop_phase[before])
  end
  set loop_plot = $curplot

  * figures of this level
  setplot $state
  let gain_db = \{$loop_plot\}.gain_db
  let falls = \{$loop_plot\}.falls
  let unity_hz = \{$loop_plot\}.unity_hz
  let pm_deg = \{$loop_plot\}.pm_deg
  destroy $voltage_plot $loop_plot

  * lowest row missed, 0 when every row is met
  let row = 0
  if pm_deg lt margin_limit
    let row = 3
  end
  if unity_hz lt unity_limit
    let row = 2
  end
  if gain_db lt gain_limit
    let row = 1
  end

  * no figure from a level without a crossover
  if (gain_db ge gain_limit) & (falls eq 0)
    let searching = 0
    echo icmr failed: the loop gain does not fall through 0 dB once at $&level V
  end

  * the center must pass and the far levels must fail
  if searching & (trial eq 0) & (row gt 0)
    let searching = 0
    echo icmr failed: the follower misses row $&row at the center level 0.9 V
  end
  if searching & ((trial eq 1) | (trial eq 2)) & (row eq 0)
    let searching = 0
    echo icmr failed: the follower meets every row at the far level $&level V
  end

  * narrow the bracket of this side
  if searching & ((trial eq 1) | ((trial ge 3) & (trial lt 3 + steps)))
    if row eq 0
      let low_pass = level
    else
      let low_fail = level
      let low_row = row
    end
  end
  if searching & ((trial eq 2) | (trial ge 3 + steps))
    if row eq 0
      let high_pass = level
    else
      let high_fail = level
      let high_row = row
    end
  end
  let trial = trial + 1
end

if searching
  let span_v = high_pass - low_pass
  echo low_v = $&low_pass
  echo high_v = $&high_pass
  echo span_v = $&span_v
  echo low_row = $&low_row
  echo high_row = $&high_row
end
.endc
"}
