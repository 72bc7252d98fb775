coil: differential impedance of the tank coil model at 2.5 GHz
.include ../design/coil.sp
.param vdd=1.8
.param beol_skew=0

* the 1 Gohm legs give the port a DC path and a finite source impedance, and
* shift Q by under 1e-6
xcoil a b 0 coil
idrive b a dc 0 ac 1
rsourcea a 0 1g
rsourceb b 0 1g

.control
set num_threads=1
save a b
ac lin 3 2.4g 2.6g
let zd = v(a) - v(b)
let zpoint = zd[1]
let q_2g5 = imag(zpoint) / real(zpoint)
let l_nh = imag(zpoint) / (2 * pi * frequency[1]) * 1e9
let rp_ohm = 1 / real(1 / zpoint)
let f_check = real(frequency[1])
if abs(f_check - 2.5e9) > 1
  echo "error: the sweep does not sample 2.5 GHz"
  quit 1
end
echo "q_2g5 = $&q_2g5"
echo "l_nh = $&l_nh"
echo "rp_ohm = $&rp_ohm"

* self-resonance, where the port stops looking inductive
ac lin 601 1g 31g
let zwide = imag(v(a) - v(b))
let srf_hz = 0
meas ac srf_hz when zwide=0 fall=1
if srf_hz > 0
  let srf_ghz = srf_hz / 1e9
  echo "srf_ghz = $&srf_ghz"
else
  echo "error: no self-resonance below 31 GHz"
  quit 1
end
quit
.endc
.end
