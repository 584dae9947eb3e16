"""The whole converter's deck from enable: supplies, clock, column source and output loads, for any input schedule."""

from .staircase import ENABLE_NS

BLOCKS = ["subranging_adc", "coarse_bank", "fine_bank", "comparator_dummy", "track_hold", "hold_buffer", "comparator", "bias",
          "ladder", "tap_mux", "segment_decoder", "encoder", "phase_driver"]
OUTPUTS = "v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(ready) v(vdda)"


def deck(schedule, title, prefix="../", reltol=None):
    period = schedule.period_ns
    pwl = "\n".join(f"+ {time:.4f}n {volts:.6f}" for time, volts in schedule.input_points())
    includes = "\n".join(f".include {prefix}netlist/{block}.spice" for block in BLOCKS)
    first, stop = schedule.first_column_ns, schedule.stop_ns
    tolerance = f" reltol={reltol:g}" if reltol else ""
    return f"""{title}
{includes}

* supplies, references and bias current
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vrefl vrefl 0 0.1
Vrefh vrefh 0 0.7
Ibias vdda ibias 10u

* clock and enable with real edges
Vclk clk 0 pulse(0 {{vdd}} {period:.6g}n 100p 100p {period / 2 - 0.1:.6g}n {period:.6g}n)
Venable enable 0 pwl(0 0 {ENABLE_NS - 0.1}n 0 {ENABLE_NS + 0.1}n {{vdd}})

* column line: 2 kOhm source
Vcolumn column 0 pwl(
{pwl})
Rcolumn column vin 2k
Ccolumn vin 0 50f

Xadc vdda vddd 0 vin vrefl vrefh ibias clk enable code0 code1 code2 code3 code4 code5 valid ready fault subranging_adc

* output loads
Cl0 code0 0 10f
Cl1 code1 0 10f
Cl2 code2 0 10f
Cl3 code3 0 10f
Cl4 code4 0 10f
Cl5 code5 0 10f
Clv valid 0 10f
Clr ready 0 10f
Clf fault 0 10f

* KLU halves the run time of this circuit against the default sparse solver. Bypass keeps a
* device's last evaluation while its voltages move less than the tolerances, which takes a fifth
* off the run time; the step limit of 1 ns binds only between clock edges (doc/design_review.rst, R7).
.options klu bypass=1{tolerance}
.tran 0.5n {stop:.4f}n 0 1n
.save {OUTPUTS} v(enable) i(Vdda) i(Vrefh) i(Vrefl)

.meas tran t_enable when v(enable)='vdd/2' rise=1
.meas tran t_ready when v(ready)='vdd/2' rise=1
.meas tran ready_us param='(t_ready - t_enable) * 1e6'
* analog power: vdda and the ladder's share of the references
.meas tran supply_current avg i(Vdda) from={first + schedule.conversion_ns:.4f}n to={stop - 4 * period:.4f}n
.meas tran refh_current avg i(Vrefh) from={first + schedule.conversion_ns:.4f}n to={stop - 4 * period:.4f}n
.meas tran refl_current avg i(Vrefl) from={first + schedule.conversion_ns:.4f}n to={stop - 4 * period:.4f}n
.meas tran analog_power_mw param='-(supply_current * vdd + refh_current * 0.7 + refl_current * 0.1) * 1e3'

* in batch mode the control section runs first, so it runs the analysis itself and quits before a second one
.control
run
set filetype=binary
write staircase.raw {OUTPUTS}
quit
.endc
.end
"""
