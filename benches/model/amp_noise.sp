Cenrad model block: one amplifier alone, input noise density and slew rate

* The amplifier follows vcm with its output on its inverting input, into the stated
* load, biased by cenrad_bias from the bench current. Its input-referred noise
* density is the noise at the output over the gain from the + input.
vdd vdd 0 {vdd}
vin vcm_source 0 dc 0.9 ac 1
rin vcm_source vcm 1k
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ibamp ibamp_n ibservo ibdrv vdd 0 cenrad_bias
rsink_servo vdd ibservo 10k
rsink_drv vdd ibdrv 10k
xamp vcm out vcm vcm out ibamp tail tailgate vdd 0 cenrad_amp
rtail tail tailgate 3
rload out 0 10k
cload out 0 50p

* A second amplifier, inverting with 16 kOhm in and out, gives the slew rate. Its +
* input stays on vcm as in the converters, and a 0.5 V input step kicks its - input
* by 0.25 V, far past the input pair's linear range, while the output moves between
* 0.9 and 0.4 V. A follower step would move the input pair's common mode instead.
vstep step_source 0 dc 0.9 pulse(0.9 1.4 1u 1n 1n 2u 4u)
vcm_step vcm_step 0 0.9
rstep_in step_source inm_step 16k
rstep_fb inm_step out_step 16k
xamp_step vcm_step inm_step vcm_step vcm_step out_step ibamp_n tail_step tailgate_step vdd 0 cenrad_amp
rtail_step tail_step tailgate_step 3
rload_step out_step 0 10k
cload_step out_step 0 50p
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 20 50 200k
setplot noise1
let density = inoise_spectrum
wrdata amp_noise.txt density
tran 1n 5u 0 2n
let vout = v(out_step)
wrdata amp_step.txt vout
.endc
.end
