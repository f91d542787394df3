CASVET top-plate parasitic capacitance
* ==============================================================================
* top_parasitic.sp      Capacitance on the assembled top plate beside C_S
* ==============================================================================

.include $ROOT/spice/vtv.spice
.include $ROOT/spice/casvet_core.spice

* The whole converter has no DC operating point (latches, floating plates), so
* the capacitance comes from charge in a transient. Gear integration is used
* because trapezoidal steps ring on the 1 ohm reference node and left 0.5 fF
* to 1.5 fF in the charge windows.
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Board
* ------------------------------------------------------------------------------
* Every source ramps up from zero over 20 ns, so the operating point is the
* trivial all-zero one. The bias lines then settle for 4 us (vbc carries about
* 25 pF), and the sequence below starts after them. vref rises by 10 mV from
* 4300 ns.
vvdda   vdda        0  pwl(0 0 20n {vdd})
vvref   vref_board  0  pwl(0 0 20n {vref} 4300n {vref} 4310n {vref + 0.01})
rvref   vref_board  vref  1
iibias  vdda  ibias  pwl(0 0 20n 10u)
vinp    vinp  0  pwl(0 0 20n 0.6)
vinn    vinn  0  pwl(0 0 20n 0.6)

* ------------------------------------------------------------------------------
* Top-plate probes
* ------------------------------------------------------------------------------
* The plates float in conversion, so each is held by a board probe behind
* 10 ohm. Both pull the plates to 0.35 V while stage A runs, below its trip
* level of about 0.48 V at every corner, topp 0.1 ns ahead, so the chain trips and
* freezes. Then topp rises by 10 mV from 4200 ns. Ramps of 10 ns keep the
* integration error on plain capacitors near 0.01 fF, where 2 ns ramps left
* 2 fF.
vprobep probep_board  0  pwl(0 0 20n 0.6 4033n 0.6 4038n 0.35 4060n 0.35 4070n 0.6 4200n 0.6 4210n 0.61)
rprobep probep_board  xcore.topp  10
vproben proben_board  0  pwl(0 0 20n 0.6 4033.1n 0.6 4038.1n 0.35 4060n 0.35 4070n 0.6)
rproben proben_board  xcore.topn  10

* ------------------------------------------------------------------------------
* Controls from the logic
* ------------------------------------------------------------------------------
* The converter is held as at the end of sampling: sampling off, bank released,
* chain frozen with start high, comparator in reset. Every DAC control is high,
* so each bottom plate sits on vref and the coupling from vref to topp is the
* whole of C_S. Trim code 3.
vhigh   high   0  pwl(0 0 20n {vdd})
vlow    low    0  0
vpre    pre    0  pwl(0 0 4025n 0 4025.1n {vdd} 4030n {vdd} 4030.1n 0)
vstart  start  0  pwl(0 0 4032.5n 0 4032.6n {vdd})

xcore vinp vinn vref ibias low high high
+ low low
+ high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high
+ low low low low low low low pre start
+ cmp_o done_o vdda 0 casvet_core

.control
set num_threads=1
save v(xcore.topp) v(vref) v(vdda) v(done_o) i(vprobep)
* ngspice caps the step at the 1 ns print step, and the chain's trips cut it
tran 1n 4320n

* chain frozen before the steps
meas tran done_level find v(done_o) at=4095n > /dev/null
meas tran supply find v(vdda) at=4095n > /dev/null

* charge from the probe over 20 ns from each step, less 20 ns before it
let probe_current = -i(vprobep)
meas tran plate_charge_before integ probe_current from=4180n to=4200n > /dev/null
meas tran plate_charge_after  integ probe_current from=4200n to=4220n > /dev/null
meas tran ref_charge_before   integ probe_current from=4280n to=4300n > /dev/null
meas tran ref_charge_after    integ probe_current from=4300n to=4320n > /dev/null

* node steps across each window
meas tran top_start  find v(xcore.topp) at=4200n > /dev/null
meas tran top_middle find v(xcore.topp) at=4220n > /dev/null
meas tran top_ref    find v(xcore.topp) at=4300n > /dev/null
meas tran top_end    find v(xcore.topp) at=4320n > /dev/null
meas tran ref_start  find v(vref) at=4200n > /dev/null
meas tran ref_middle find v(vref) at=4220n > /dev/null
meas tran ref_ref    find v(vref) at=4300n > /dev/null
meas tran ref_end    find v(vref) at=4320n > /dev/null

* Q = C_total*dV(topp) - C_S*dV(vref), solved from both steps
let plate_charge = plate_charge_after - plate_charge_before
let ref_charge = ref_charge_after - ref_charge_before
let top_step_plate = top_middle - top_start
let top_step_ref = top_end - top_ref
let ref_step_plate = ref_middle - ref_start
let ref_step_ref = ref_end - ref_ref
let determinant = ref_step_plate*top_step_ref - top_step_plate*ref_step_ref
let total_pf = (ref_step_plate*ref_charge - ref_step_ref*plate_charge)/determinant*1e12
let top_sampling_pf = (top_step_plate*ref_charge - top_step_ref*plate_charge)/determinant*1e12
let top_parasitic_ff = (total_pf - top_sampling_pf)*1e3
* C_S is 9.38 pF by design, so a value far from it means a lost node
if done_level < 0.5*supply
  echo "Error: the residue chain did not freeze, so the plates are not in their conversion state"
else
  if top_sampling_pf < 8.4 or top_sampling_pf > 10.4
    echo "Error: C_S reads $&top_sampling_pf pF, so the probes do not reach the array"
  else
    print total_pf top_sampling_pf top_parasitic_ff
  end
end
.endc

.end
