Cenrad model block: one amplifier alone, input noise density and slew rate

* The amplifier follows vcm with its output on its inverting input, into the stated
* load, biased by cenrad_bias from the bench current. Its input-referred noise
* density is the noise at the output over the gain from the + input. A step of
* 0.25 V each way, one side's share of the half-scale step, gives the slew rate.
vdd vdd 0 {vdd}
vin vcm_source 0 dc 0.9 pulse(0.65 0.9 1u 1n 1n 2u 4u) ac 1
rin vcm_source vcm 1k
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ibamp ibamp_n ibservo ibdrv vdd 0 cenrad_bias
rsink_n vdd ibamp_n 10k
rsink_servo vdd ibservo 10k
rsink_drv vdd ibdrv 10k
xamp vcm out vcm vcm out ibamp tail tailgate vdd 0 cenrad_amp
rtail tail tailgate 3
rload out 0 10k
cload out 0 50p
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
let vout = v(out)
wrdata amp_step.txt vout
.endc
.end
