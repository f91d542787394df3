StrongArm comparator testbench

* ==============================================================================
* comparator.sp         StrongArm decision, delay, power and noise
* ==============================================================================

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda    vdda  0     {vdd}
vddd    vddd  0     {vdd}

* ------------------------------------------------------------------------------
* Clock from kit cells
* ------------------------------------------------------------------------------
* Eight evaluations at 0.60 V, then eight at 0.45 V and eight at 0.75 V.
vpls    pls   0     pulse(0 {vdd} 4.9n 0.1n 0.1n 2.4n 5n)
vwin    win   0     pwl(0 0 4n 0 4.1n {vdd} 43n {vdd} 43.1n 0
+                       104n 0 104.1n {vdd} 143n {vdd} 143.1n 0
+                       154n 0 154.1n {vdd} 193n {vdd} 193.1n 0)
xgate   clkg  pls   win   vddd  0     sg13g2_and2_1
xclk    clk   clkg  vddd  0     sg13g2_buf_2

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
* Each input is a floating 9.5 pF top plate biased through 1 Gohm, so the
* kickback charge stays on it.  The input steps arrive through the bottom
* plate, as from the DAC, and the offset sources cancel the first pulse level
* so that the plates start balanced.
vcm     cm    0     pwl(0 0 98n 0 98.1n -0.15 148n -0.15 148.1n 0.15)
vdp     bpp   dcp   pulse(-0.25m 0.25m 3.5n 0.1n 0.1n 4.9n 10n)
vdn     bpn   dcn   pulse(0.25m -0.25m 3.5n 0.1n 0.1n 4.9n 10n)
voffp   dcp   cm    pwl(0 0.25m 1n 0.25m 1.1n 0)
voffn   dcn   cm    pwl(0 -0.25m 1n -0.25m 1.1n 0)
vbias   bias  0     0.6
rbp     inp   bias  1G
rbn     inn   bias  1G
xcp     inp   bpp   cap_cmim w=79.57u l=79.57u
xcn     inn   bpn   cap_cmim w=79.57u l=79.57u

* ------------------------------------------------------------------------------
* Comparator and kit loads
* ------------------------------------------------------------------------------
xsa     inp   inn   clk   outp  outn  vdda  0     strongarm
xlp     qp    outp  vddd  0     sg13g2_inv_1
xln     qn    outn  vddd  0     sg13g2_inv_1
.nodeset v(outp)=0 v(outn)={vdd}
.ic v(outp)=0 v(outn)={vdd}

* ------------------------------------------------------------------------------
* Noise replica of the input pair
* ------------------------------------------------------------------------------
* Drains held at 0.3 V below the supply, the mid-point of the integration.
* The current-controlled sources only convert the drain currents for .noise.
vzp     zgp   0     dc 0.6 ac 1
vzn     zgn   0     dc 0.6
vzdp    zdp   0     {vdd-0.3}
vzdn    zdn   0     {vdd-0.3}
vzck    zck   0     {vdd}
xzt     ztail zck   0     0     sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=2.1u pd=2.1u
xzp     zdn   zgp   ztail 0     sg13_lv_nmos w=10u l=0.5u ng=5 as=1.65p ad=1.65p ps=6.6u pd=6.6u
xzn     zdp   zgn   ztail 0     sg13_lv_nmos w=10u l=0.5u ng=5 as=1.65p ad=1.65p ps=6.6u pd=6.6u
hz      zout  0     poly(2) vzdn vzdp 0 1 -1
.save v(zout) v(ztail) @n.xzp.nsg13_lv_nmos[vth] v(vdda) v(clk) v(inp) v(inn) v(outp) v(outn) v(xsa.dn) v(xsa.dp) i(vdda)

.control
set num_threads=1
tran 5p 200n
let half = v(vdda)[0]/2
let errors = 0
let delays = vector(24)

* decisions and delays
let k = 0
repeat 24
  let block = floor(k/8)
  let tck = 5n*(k - 8*block + 1) + 100n*(block gt 0) + 50n*(block gt 1)
  let tend = tck + 2.3n
  let tnext = tck + 4.8n
  let crossing = k + 1
  let want = (k - 2*floor(k/2)) eq 0
  let vend = -1
  let vnext = -1
  let tclk = 1
  let tout = 0
  meas tran vend find v(outp) at=$&tend
  meas tran vnext find v(outp) at=$&tnext
  meas tran tclk when v(clk)=$&half rise=$&crossing
  meas tran tout when v(outp)=$&half cross=$&crossing
  let delays[k] = tout - tclk
  let errors = errors + ((vend gt half) ne want) + ((vnext gt half) ne want) + (vend lt 0) + (vnext lt 0)
  let errors = errors + (delays[k] le 0)
  let k = k + 1
end
let delay_060_ns = 1e9*vecmax(delays[0,7])
let delay_045_ns = 1e9*vecmax(delays[8,15])
let delay_075_ns = 1e9*vecmax(delays[16,23])

* power over 100 ns with eight decisions
let last = length(time) - 1
let step = time[1,last] - time[0,last-1]
let current = (i(vdda)[1,last] + i(vdda)[0,last-1])/2
let inside = time[1,last] le 100n
let power_uw = -1e6*v(vdda)[0]*mean(current*step*inside)*length(step)/100n

* kickback on the first decision
let window = (time ge 4.5n) and (time le 8.4n)
let before = v(inp) - v(inp)[0]
let deviation = abs(before - mean(before*(time le 4.5n)*(time ge 3.9n))/mean((time le 4.5n)*(time ge 3.9n)))
let kickback_uv = 1e6*vecmax(deviation*window)
let vdiff = v(inp) - v(inn)
let deviation = abs(vdiff - mean(vdiff*(time le 4.5n)*(time ge 3.9n))/mean((time le 4.5n)*(time ge 3.9n)))
let kickback_diff_uv = 1e6*vecmax(deviation*window)

* integration time
let level = 2*half - 0.45
let t_clock = 1
let t_drop = 0
meas tran t_clock when v(clk)=$&half rise=1
meas tran t_drop when v(xsa.dn)=$&level fall=1
let t_integrate = t_drop - t_clock
let t_integrate_ps = 1e12*t_integrate

echo "errors = $&errors"
echo "delay_060_ns = $&delay_060_ns"
echo "delay_045_ns = $&delay_045_ns"
echo "delay_075_ns = $&delay_075_ns"
echo "power_uw = $&power_uw"
echo "kickback_uv = $&kickback_uv"
echo "kickback_diff_uv = $&kickback_diff_uv"
echo "t_integrate_ps = $&t_integrate_ps"

* input pair operating point
op
let overdrive_v = 0.6 - v(ztail) - @n.xzp.nsg13_lv_nmos[vth]
echo "overdrive_v = $&overdrive_v"

* input pair noise
* The pair's density at 1 GHz over the integration bandwidth 1/(2 t_integrate)
* is an estimate, because ngspice has no periodic noise analysis.
save all
noise v(zout) vzp dec 10 1e6 1e11
setplot noise1
let noise_uv = 1e6*inoise_spectrum[30]/sqrt(2*tran1.t_integrate)
echo "noise_uv = $&noise_uv"
.endc
.end
