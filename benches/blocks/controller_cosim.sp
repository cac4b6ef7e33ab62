* Test controller in d_cosim with a standard-cell loop of one cycle, tt

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear

.param vdd=1.2
vsupply vdd 0 {vdd}

* Tester
vclock clock_source 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
xclock clk clock_source vdd 0 sg13g2_buf_2
vreset rst_n 0 pwl(0 0 6n 0 6.02n {vdd})
venable test_en 0 pwl(0 0 12n 0 12.02n {vdd})

* Controller
aadc [clk rst_n test_en slice] [clk_d rst_n_d test_en_d slice_d] to_digital
* The tester shifts as soon as done rises
acontroller [clk_d rst_n_d test_en_d slice_d done_d] [inj_p_d inj_n_d scan_out_d done_d] null controller
adac [inj_p_d inj_n_d scan_out_d done_d] [inj_p inj_n scan_out done] to_analog
* Equal thresholds keep x off the clock. Icarus takes 0 to x to 1 as two rising edges,
* so a 0.5 to 0.7 V window clocked the controller twice.
.model to_digital adc_bridge (in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef=0.6 t_rise=50p t_fall=50p)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_controller.vvp"] delay=50p

* Stand-in for the analog chain
* light is inj_p high with inj_n low, so the idle split reads dark. The flop gives
* the loop a latency of one cycle.
xlight light inj_n inj_p vdd 0 sg13g2_nor2b_1
xdecision slice clk light rst_n vdd 0 sg13g2_dfrbpq_1

.control
save done scan_out
tran 100p 820n 0 500p

* A missing vvp file only prints an error and leaves the outputs still, so this check catches it too
let done_time = -1
meas tran done_time when v(done)=0.6 rise=1
if done_time < 0
    echo "controller_cosim: done never rose"
    quit 1
end
* Read the scan word at the falling edges after done
let first_sample = done_time + 2n
let last_sample = first_sample + 24 * 4n
if last_sample > 815n
    echo "controller_cosim: done rose too late to read 25 bits"
    quit 1
end

* linearize starts a new plot, so the first sample time is carried in a variable
set first_sample = "$&first_sample"
linearize scan_out
let word = 0
let k = 0
while k < 25
    let index = floor(($first_sample + k * 4n) / 100p + 0.5)
    let word = 2 * word + (scan_out[index] gt 0.6)
    let k = k + 1
end

let sign_error = word - 2 * floor(word / 2)
let ones = floor(word / 2) - 256 * floor(word / 512)
let bits = floor(word / 512) - 256 * floor(word / 131072)
let errors = floor(word / 131072)

* Every run compares 127 bits, so any other count means the read went wrong
if bits ne 127
    echo "controller_cosim: scan read failed, word $&word"
    quit 1
end
echo "errors = $&errors"
echo "bits = $&bits"
echo "ones = $&ones"
echo "sign_error = $&sign_error"
.endc

.end
