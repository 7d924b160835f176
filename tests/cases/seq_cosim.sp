Sequencer in d_cosim: temperature mode, 128 cycles, one bs in four, aborted once by power-down, then powered down with the clock stopped
* Run from the project root after `make rtl`; no PDK models are needed.

.param vdd=1.2
.param period={1/32768}

* Stimuli with real edges and source impedance. The clock stops low after edge 190.
vclk clk_src 0 pulse(0 {vdd} {period/2} 50n 50n {period/2-50n} {period} 191)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 20u 0 20.1u {vdd})
rrst rst_src rst_n 1k
* start is high from the beginning and drops at 100 periods, pd is high from 40 to 50 periods
* and again from 193 periods
vstart start_src 0 pwl(0 {vdd} {100*period} {vdd} {100*period+0.1u} 0)
rstart start_src start 1k
vpd pd_src 0 pwl(0 0 {40*period} 0 {40*period+0.1u} {vdd} {50*period} {vdd} {50*period+0.1u} 0
+ {193*period} 0 {193*period+0.1u} {vdd})
rpd pd_src pd 1k
vmode mode 0 {vdd}
vlen1 len1 0 0
vlen0 len0 0 0

* bs changes at falling clk edges and is high one cycle in four
vbs bs_src 0 pulse(0 {vdd} {period} 50n 50n {period-50n} {4*period})
rbs bs_src bs 1k

* Sequencer
abridge_in [clk rst_n pd start mode len1 len0 bs]
+ [clk_d rst_n_d pd_d start_d mode_d len1_d len0_d bs_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}

aseq [clk_d rst_n_d pd_d start_d mode_d len1_d len0_d bs_d]
+ [int_rst_d ref_sel_d chop_d done_d busy_d
+  c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/pirel_seq_cosim.vvp"]

abridge_out [int_rst_d ref_sel_d chop_d done_d busy_d
+  c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [int_rst ref_sel chop done busy c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd}

.control
set num_threads=1
save clk pd int_rst ref_sel chop done busy c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 1u 6m

* Count before the first power-down, during it, with the clock stopped and at the end of the run
let last = length(time) - 1
let count_run = 0
let count_pd = 0
let count = 0
let count_off = 0
let weight = 1
foreach node c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12
  meas tran level_run find v($node) at=1160u
  meas tran level_pd find v($node) at=1373u
  meas tran level find v($node) at=5860u
  let count_run = count_run + weight * (level_run gt 0.6)
  let count_pd = count_pd + weight * (level_pd gt 0.6)
  let count = count + weight * (level gt 0.6)
  let count_off = count_off + weight * (v($node)[last] gt 0.6)
  let weight = 2 * weight
end
echo "seq.count_run = $&count_run"
echo "seq.count_pd = $&count_pd"
echo "seq.count = $&count"
echo "seq.count_off = $&count_off"

* Outputs with the clock stopped, before pd rises
meas tran done_end find v(done) at=5860u
meas tran busy_end find v(busy) at=5860u
meas tran ref_sel_end find v(ref_sel) at=5860u
meas tran chop_end find v(chop) at=5860u
let done_end = done_end / 1.2
let busy_end = busy_end / 1.2
let ref_sel_end = ref_sel_end / 1.2
let chop_end = chop_end / 1.2
echo "seq.done = $&done_end"
echo "seq.busy = $&busy_end"
echo "seq.ref_sel = $&ref_sel_end"
echo "seq.chop = $&chop_end"

* Event times
meas tran t_start when v(int_rst)=0.6 rise=1
meas tran t_abort when v(busy)=0.6 fall=1
meas tran t_ref_sel_clear when v(ref_sel)=0.6 fall=1
meas tran t_restart when v(int_rst)=0.6 rise=2
meas tran t_restart_end when v(int_rst)=0.6 fall=2
meas tran t_chop when v(chop)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
meas tran t_done_clear when v(done)=0.6 fall=1
meas tran clk_stopped_max max v(clk) from=5840u to=6m
let t_start_us = t_start * 1e6
let t_abort_us = t_abort * 1e6
let t_ref_sel_clear_us = t_ref_sel_clear * 1e6
let t_restart_us = t_restart * 1e6
let t_restart_end_us = t_restart_end * 1e6
let t_chop_us = t_chop * 1e6
let t_done_us = t_done * 1e6
let t_done_clear_us = t_done_clear * 1e6
echo "seq.t_start_us = $&t_start_us"
echo "seq.t_abort_us = $&t_abort_us"
echo "seq.t_ref_sel_clear_us = $&t_ref_sel_clear_us"
echo "seq.t_restart_us = $&t_restart_us"
echo "seq.t_restart_end_us = $&t_restart_end_us"
echo "seq.t_chop_us = $&t_chop_us"
echo "seq.t_done_us = $&t_done_us"
echo "seq.t_done_clear_us = $&t_done_clear_us"
echo "seq.clk_stopped_max = $&clk_stopped_max"
quit
.endc

.end
