noise_devices: thermal noise of fully-on switches and of rppd
* each device sits between its own node and a 1.5 V source, as the channel's
* switches do; a 1 A ac current into the node gives its resistance

vdda vdda 0 {vdd}
vmid mid 0 1.5

* pm switch and stator switch, nmos and pmos, and the integrator's null resistor
xn_pm an_pm vdda mid 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_pm ap_pm 0 mid vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
xn_st an_st vdda mid 0 sg13_hv_nmos w=2u l=0.45u ng=1
xp_st ap_st 0 mid vdda sg13_hv_pmos w=4u l=0.4u ng=1
xr_null ar mid 0 rppd w=0.5u l=8.5u

in_pm 0 an_pm dc 0 ac 1
ip_pm 0 ap_pm dc 0 ac 1
in_st 0 an_st dc 0 ac 1
ip_st 0 ap_st dc 0 ac 1
ir 0 ar dc 0 ac 1

.control
set num_threads=1
ac lin 1 10k 10k
let r_nmos_pm = real(v(an_pm))
let r_pmos_pm = real(v(ap_pm))
let r_nmos_stator = real(v(an_st))
let r_pmos_stator = real(v(ap_st))
let r_rppd = real(v(ar))
print r_nmos_pm r_pmos_pm r_nmos_stator r_pmos_stator r_rppd
noise v(an_pm) in_pm lin 1 10k 10k
let density_nmos_pm = onoise_spectrum
print density_nmos_pm
noise v(ap_pm) ip_pm lin 1 10k 10k
let density_pmos_pm = onoise_spectrum
print density_pmos_pm
noise v(an_st) in_st lin 1 10k 10k
let density_nmos_stator = onoise_spectrum
print density_nmos_stator
noise v(ap_st) ip_st lin 1 10k 10k
let density_pmos_stator = onoise_spectrum
print density_pmos_stator
noise v(ar) ir lin 1 10k 10k
let density_rppd = onoise_spectrum
print density_rppd
.endc
.end
