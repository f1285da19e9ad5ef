Cenrad differential output noise at mid-scale
.include environment.inc
.include ../spice/cenrad_taps.sp
.include static_code.inc
.options sparse

.control
set num_threads=1
alter vcode dc=512
alter @vref[acmag]=1
noise v(outp,outn) vref dec 20 100 100k
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"

* density for the datasheet
setplot noise1
let vn_density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt vn_density
.endc
.end
