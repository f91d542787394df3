CASVET conversion control smoke test in d_cosim
* ==============================================================================
* ctrl_cosim.sp         casvet_ctrl in Icarus, driven and loaded by kit cells
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vclk    clks    0   pulse(0 {vdd} 0 100p 100p 2.4n 5n)
vrst    rsts    0   pwl(0 0 12n 0 12.1n {vdd})
* comparator pattern, 7 ns period so decisions vary between cycles
vcmp    cmps    0   pulse(0 {vdd} 1n 100p 100p 3.4n 7n)
* chain done every second conversion, so late alternates
vdone   dones   0   pulse(0 {vdd} 95n 100p 100p 99.8n 200n)

xb_clk  clka    clks   vdd 0  sg13g2_buf_4
xb_rst  rsta    rsts   vdd 0  sg13g2_buf_1
xi_cmp  cmpa    cmps   vdd 0  sg13g2_inv_1
xb_done donea   dones  vdd 0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Logic in Icarus
* ------------------------------------------------------------------------------
aadc    [clka rsta cmpa donea] [clkd rstd cmpd doned] bridge_in
.model  bridge_in  adc_bridge  in_low={0.5*vdd} in_high={0.5*vdd}
+                              rise_delay=10p fall_delay=10p

* Both output ports of the wrapper share one XSPICE vector, because a
* third bracket would be taken as the inout port.
actrl   [clkd rstd cmpd doned] [d_smp d_cmp_clk d_share1 d_share2a
+ d_share2b d_write1 d_write2a d_write2b d_chop d_pre d_start d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_late
+ d_dac_a_p6 d_dac_a_p5 d_dac_a_p4 d_dac_a_p3 d_dac_a_p2
+ d_dac_a_p1 d_dac_a_p0 d_dac_b_p6 d_dac_b_p5 d_dac_b_p4 d_dac_b_p3
+ d_dac_b_p2 d_dac_b_p1 d_dac_b_p0 d_dac_r_p d_dac_a_n6 d_dac_a_n5
+ d_dac_a_n4 d_dac_a_n3 d_dac_a_n2 d_dac_a_n1 d_dac_a_n0 d_dac_b_n6
+ d_dac_b_n5 d_dac_b_n4 d_dac_b_n3 d_dac_b_n2 d_dac_b_n1 d_dac_b_n0
+ d_dac_r_n] ctrl
.model  ctrl  d_cosim  simulation="ivlng" delay=10p
+       sim_args=["$ROOT/build/work/logic/ctrl.vvp"]

adac    [d_smp d_cmp_clk d_share1 d_share2a d_share2b d_write1 d_write2a
+ d_write2b d_chop d_pre d_start d_dout7 d_dout6 d_dout5 d_dout4 d_dout3
+ d_dout2 d_dout1 d_dout0 d_dvalid d_late d_dac_a_p6 d_dac_a_p5
+ d_dac_a_p4 d_dac_a_p3 d_dac_a_p2 d_dac_a_p1 d_dac_a_p0 d_dac_b_p6
+ d_dac_b_p5 d_dac_b_p4 d_dac_b_p3 d_dac_b_p2 d_dac_b_p1 d_dac_b_p0
+ d_dac_r_p d_dac_a_n6 d_dac_a_n5 d_dac_a_n4 d_dac_a_n3 d_dac_a_n2
+ d_dac_a_n1 d_dac_a_n0 d_dac_b_n6 d_dac_b_n5 d_dac_b_n4 d_dac_b_n3
+ d_dac_b_n2 d_dac_b_n1 d_dac_b_n0 d_dac_r_n]
+       [b_smp b_cmp_clk b_share1 b_share2a b_share2b b_write1 b_write2a
+ b_write2b b_chop b_pre b_start b_dout7 b_dout6 b_dout5 b_dout4 b_dout3
+ b_dout2 b_dout1 b_dout0 b_dvalid b_late b_dac_a_p6 b_dac_a_p5
+ b_dac_a_p4 b_dac_a_p3 b_dac_a_p2 b_dac_a_p1 b_dac_a_p0 b_dac_b_p6
+ b_dac_b_p5 b_dac_b_p4 b_dac_b_p3 b_dac_b_p2 b_dac_b_p1 b_dac_b_p0
+ b_dac_r_p b_dac_a_n6 b_dac_a_n5 b_dac_a_n4 b_dac_a_n3 b_dac_a_n2
+ b_dac_a_n1 b_dac_a_n0 b_dac_b_n6 b_dac_b_n5 b_dac_b_n4 b_dac_b_n3
+ b_dac_b_n2 b_dac_b_n1 b_dac_b_n0 b_dac_r_n] bridge_out
.model  bridge_out dac_bridge  out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                              t_rise=100p t_fall=100p input_load=1f

* ------------------------------------------------------------------------------
* Kit drivers
* ------------------------------------------------------------------------------
xb_smp       smp       b_smp       vdd 0  sg13g2_buf_1
xb_cmp_clk   cmp_clk   b_cmp_clk   vdd 0  sg13g2_buf_1
xb_share1    share1    b_share1    vdd 0  sg13g2_buf_1
xb_share2a   share2a   b_share2a   vdd 0  sg13g2_buf_1
xb_share2b   share2b   b_share2b   vdd 0  sg13g2_buf_1
xb_write1    write1    b_write1    vdd 0  sg13g2_buf_1
xb_write2a   write2a   b_write2a   vdd 0  sg13g2_buf_1
xb_write2b   write2b   b_write2b   vdd 0  sg13g2_buf_1
xb_chop      chop      b_chop      vdd 0  sg13g2_buf_1
xb_pre       pre       b_pre       vdd 0  sg13g2_buf_1
xb_start     start     b_start     vdd 0  sg13g2_buf_1
xb_dout7     dout7     b_dout7     vdd 0  sg13g2_buf_1
xb_dout6     dout6     b_dout6     vdd 0  sg13g2_buf_1
xb_dout5     dout5     b_dout5     vdd 0  sg13g2_buf_1
xb_dout4     dout4     b_dout4     vdd 0  sg13g2_buf_1
xb_dout3     dout3     b_dout3     vdd 0  sg13g2_buf_1
xb_dout2     dout2     b_dout2     vdd 0  sg13g2_buf_1
xb_dout1     dout1     b_dout1     vdd 0  sg13g2_buf_1
xb_dout0     dout0     b_dout0     vdd 0  sg13g2_buf_1
xb_dvalid    dvalid    b_dvalid    vdd 0  sg13g2_buf_1
xb_late      late      b_late      vdd 0  sg13g2_buf_1
xb_dac_a_p6  dac_a_p6  b_dac_a_p6  vdd 0  sg13g2_buf_1
xb_dac_a_p5  dac_a_p5  b_dac_a_p5  vdd 0  sg13g2_buf_1
xb_dac_a_p4  dac_a_p4  b_dac_a_p4  vdd 0  sg13g2_buf_1
xb_dac_a_p3  dac_a_p3  b_dac_a_p3  vdd 0  sg13g2_buf_1
xb_dac_a_p2  dac_a_p2  b_dac_a_p2  vdd 0  sg13g2_buf_1
xb_dac_a_p1  dac_a_p1  b_dac_a_p1  vdd 0  sg13g2_buf_1
xb_dac_a_p0  dac_a_p0  b_dac_a_p0  vdd 0  sg13g2_buf_1
xb_dac_b_p6  dac_b_p6  b_dac_b_p6  vdd 0  sg13g2_buf_1
xb_dac_b_p5  dac_b_p5  b_dac_b_p5  vdd 0  sg13g2_buf_1
xb_dac_b_p4  dac_b_p4  b_dac_b_p4  vdd 0  sg13g2_buf_1
xb_dac_b_p3  dac_b_p3  b_dac_b_p3  vdd 0  sg13g2_buf_1
xb_dac_b_p2  dac_b_p2  b_dac_b_p2  vdd 0  sg13g2_buf_1
xb_dac_b_p1  dac_b_p1  b_dac_b_p1  vdd 0  sg13g2_buf_1
xb_dac_b_p0  dac_b_p0  b_dac_b_p0  vdd 0  sg13g2_buf_1
xb_dac_r_p   dac_r_p   b_dac_r_p   vdd 0  sg13g2_buf_1
xb_dac_a_n6  dac_a_n6  b_dac_a_n6  vdd 0  sg13g2_buf_1
xb_dac_a_n5  dac_a_n5  b_dac_a_n5  vdd 0  sg13g2_buf_1
xb_dac_a_n4  dac_a_n4  b_dac_a_n4  vdd 0  sg13g2_buf_1
xb_dac_a_n3  dac_a_n3  b_dac_a_n3  vdd 0  sg13g2_buf_1
xb_dac_a_n2  dac_a_n2  b_dac_a_n2  vdd 0  sg13g2_buf_1
xb_dac_a_n1  dac_a_n1  b_dac_a_n1  vdd 0  sg13g2_buf_1
xb_dac_a_n0  dac_a_n0  b_dac_a_n0  vdd 0  sg13g2_buf_1
xb_dac_b_n6  dac_b_n6  b_dac_b_n6  vdd 0  sg13g2_buf_1
xb_dac_b_n5  dac_b_n5  b_dac_b_n5  vdd 0  sg13g2_buf_1
xb_dac_b_n4  dac_b_n4  b_dac_b_n4  vdd 0  sg13g2_buf_1
xb_dac_b_n3  dac_b_n3  b_dac_b_n3  vdd 0  sg13g2_buf_1
xb_dac_b_n2  dac_b_n2  b_dac_b_n2  vdd 0  sg13g2_buf_1
xb_dac_b_n1  dac_b_n1  b_dac_b_n1  vdd 0  sg13g2_buf_1
xb_dac_b_n0  dac_b_n0  b_dac_b_n0  vdd 0  sg13g2_buf_1
xb_dac_r_n   dac_r_n   b_dac_r_n   vdd 0  sg13g2_buf_1

.control
set num_threads=1
save share1 write1 pre start dac_r_p dac_r_n vdd
tran 1n 2u

* order of the critical edges in the fourth conversion
meas tran vsupply find v(vdd) at=1n > /dev/null
let half = 0.5*vsupply
let residue_sum = v(dac_r_p) + v(dac_r_n)
let residue_level = 1.5*vsupply
meas tran t_release  when v(share1)=half fall=4 > /dev/null
let t_window = t_release - 10n
meas tran t_residue  when residue_sum=residue_level fall=1 from=$&t_window > /dev/null
meas tran t_write_on when v(write1)=half rise=1 from=$&t_release > /dev/null
meas tran t_pre_low  when v(pre)=half fall=1 from=$&t_release > /dev/null
meas tran t_start    when v(start)=half rise=1 from=$&t_release > /dev/null
meas tran t_write_off when v(write1)=half fall=1 from=$&t_write_on > /dev/null
meas tran t_share_on when v(share1)=half rise=1 from=$&t_write_on > /dev/null

let order_ok = 0
if t_residue < t_release
  if t_release < t_write_on
    if t_write_on < t_pre_low & t_write_on < t_start
      if t_pre_low < t_write_off & t_start < t_write_off
        if t_write_off < t_share_on
          let order_ok = 1
        end
      end
    end
  end
end

let residue_switch_ns = t_residue*1e9
let share_release_ns = t_release*1e9
let write_on_ns = t_write_on*1e9
let pre_low_ns = t_pre_low*1e9
let start_high_ns = t_start*1e9
let write_off_ns = t_write_off*1e9
let share_on_ns = t_share_on*1e9
print residue_switch_ns share_release_ns write_on_ns pre_low_ns start_high_ns
print write_off_ns share_on_ns order_ok
shell echo conversions_logged = `wc -l < ctrl_cosim.log`
.endc

.end
