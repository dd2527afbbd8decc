comp_tran: trip points, memory, decision time and static current of the comparator
* written by meshsizer.netlist from {{ source }}
{% if standalone -%}
{{ models }}
.include {{ cell_netlist }}
.temp {{ temp }}
.param vdd={{ vdd }}
{% endif -%}
{% from "clock.sp.j2" import pulse_pwl -%}
{% set b = sizing.bench -%}
{% set period = b.period_s -%}
.param vcm={{ b.vcm_v }}

* supplies and clock; the comparator evaluates while CK is high, from a quarter clock on
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vck ck 0 {{ pulse_pwl(0, '{vdd}', period / 4, b.clock_edge_s, b.clock_edge_s, period / 2 - b.clock_edge_s, period) }}

* Each run is two clocks: a full-scale input of sign VSIGN, then the level VLEVEL. The control
* script alters both between runs.
Vsign sign 0 dc -1
Vlevel level 0 dc 0
Vsecond second 0 pwl(0 0 {{ '%.6e' % period }} 0 {{ '%.6e' % (period + 1e-9) }} 1)
Bdrivep drivep 0 V = v(vcm) + ({{ '%.6e' % b.full_scale_v }} * v(sign) * (1 - v(second)) + v(level) * v(second)) / 2
Bdriven driven 0 V = v(vcm) - ({{ '%.6e' % b.full_scale_v }} * v(sign) * (1 - v(second)) + v(level) * v(second)) / 2

* int2's outputs as they hold in phase 1: the OTA's output resistance and the capacitance they see
Rinp drivep inp {{ '%.4g' % b.source_ohm }}
Rinn driven inn {{ '%.4g' % b.source_ohm }}
Cinp inp 0 {{ '%.4g' % b.source_f }}
Cinn inn 0 {{ '%.4g' % b.source_f }}

* DOUT and the DAC select load Q, and QB alike
Cq q 0 {{ '%.4g' % b.dout_load_f }}
Cqb qb 0 {{ '%.4g' % b.dout_load_f }}
Xdut vdd vss inp inn ck q qb comp

* At the default reltol of 1e-3 the latch resolves its inputs only to several mV, and a
* numerical memory of over 6 mV appears that the circuit does not have.
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ck) v(q) i(vdd)

* Each tran starts a new plot, where vectors of the plots before are out of sight, so the search
* keeps its state in shell variables.
set valid = 1
foreach sign -1 1
  alter vsign dc = $sign
  set low = {{ '%.6e' % -b.search_span_v }}
  set high = {{ '%.6e' % b.search_span_v }}
  set step = 0
  while $step < {{ b.search_steps + 2 }}
    if $step = 0
      set level = $low
    else
      if $step = 1
        set level = $high
      else
        let middle = ($low + $high) / 2
        set level = "$&middle"
      end
    end
    alter vlevel dc = $level
    tran 0.1n {{ '%.6e' % (2 * period) }} 0 5n
    let half = v(vdd)[0] / 2
    meas tran bit find v(q) at={{ '%.6e' % (1.95 * period) }}
    let high_bit = bit gt half
    if $step = 0
      if high_bit
        echo "trip point is not valid: the bit is high at the lowest level"
        set valid = 0
      end
    else
      if $step = 1
        if high_bit eq 0
          echo "trip point is not valid: the bit is low at the highest level"
          set valid = 0
        end
      else
        if high_bit
          set high = $level
        else
          set low = $level
        end
      end
    end
    let next = $step + 1
    set step = "$&next"
  end
  let trip = ($low + $high) / 2
  if $sign < 0
    set trip_minus = "$&trip"
  else
    set trip_plus = "$&trip"
  end
end

if $valid = 1
  let trip_after_minus_mv = $trip_minus * 1e3
  let trip_after_plus_mv = $trip_plus * 1e3
  let memory_mv = abs($trip_minus - $trip_plus) * 1e3
  let offset_mv = ($trip_minus + $trip_plus) / 2 * 1e3
  print trip_after_minus_mv trip_after_plus_mv memory_mv offset_mv

  * decision a step past each trip point, after a full-scale input of the other sign
  alter vsign dc = -1
  let level = $trip_minus + {{ '%.6e' % b.step_v }}
  set level = "$&level"
  alter vlevel dc = $level
  tran 0.1n {{ '%.6e' % (2 * period) }} 0 5n
  let half = v(vdd)[0] / 2
  meas tran decision_pos trig v(ck) val=$&half rise=1 td={{ '%.6e' % period }} targ v(q) val=$&half rise=1 td={{ '%.6e' % period }}
  * supply current late in each phase of the second clock, after the decision
  meas tran i_evaluate avg i(vdd) from={{ '%.6e' % (1.6 * period) }} to={{ '%.6e' % (1.7 * period) }}
  meas tran i_reset avg i(vdd) from={{ '%.6e' % (1.9 * period) }} to={{ '%.6e' % (1.98 * period) }}
  let static = abs(i_evaluate) * 1e9
  if abs(i_reset) * 1e9 gt static
    let static = abs(i_reset) * 1e9
  end
  set decision_pos = "$&decision_pos"
  set static = "$&static"

  alter vsign dc = 1
  let level = $trip_plus - {{ '%.6e' % b.step_v }}
  set level = "$&level"
  alter vlevel dc = $level
  tran 0.1n {{ '%.6e' % (2 * period) }} 0 5n
  let half = v(vdd)[0] / 2
  meas tran decision_neg trig v(ck) val=$&half rise=1 td={{ '%.6e' % period }} targ v(q) val=$&half fall=1 td={{ '%.6e' % period }}
  let decision_pos_ns = $decision_pos * 1e9
  let decision_neg_ns = decision_neg * 1e9
  let decision_ns = decision_pos_ns
  if decision_neg_ns gt decision_ns
    let decision_ns = decision_neg_ns
  end
  let static_na = $static
  print decision_pos_ns decision_neg_ns decision_ns static_na
end
.endc
.end
