ota1 input-referred noise in the integrating-phase configuration

.include benches/ota1_fixture.sp

* integrating phase: Cs1 to the reference side, Ci1 across, 0.5 pF load
cs1p vgn vcmi 0.5p
cs1n vgp vcmi 0.5p
ci1p outp vgn 1p
ci1n outn vgp 1p
clp outp vss 0.5p
cln outn vss 0.5p
cvgp vgp vss 5f
cvgn vgn vss 5f

.control
op
let shift = v(vcm) - v(vcmi) - v(offset)
set shift = $&shift
alter vshp dc = $shift
alter vshn dc = $shift
set target = $&v(vcm)
let low = v(vbn) - 0.1
let high = v(vbn) + 0.1
set low = $&low
set high = $&high

* cmfb control set by bisection on the output common mode, as in the gain bench before its transient
repeat 24
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vaid dc = $middle
  op
  if (v(outp) + v(outn))/2 > $target
    set low = $middle
  else
    set high = $middle
  end
end

* differential noise over the series source at the non-inverting pin; noise leaves the
* integrated plot current and the spectral densities in the plot before it
noise v(outp, outn) vtp dec 50 10 40k
let inband_noise_uv = 1e6*inoise_total
print inband_noise_uv
setplot previous
* 50 points a decade from 10 Hz put 1 kHz at index 100
let density_1k_nv = 1e9*inoise_spectrum[100]
let frequency_check_hz = frequency[100]
print density_1k_nv frequency_check_hz

* the white floor that the sampled phase folds: the lowest density from 1 to 20 MHz, above the
* flicker corner and under the crossover
noise v(outp, outn) vtp dec 20 1meg 20meg
setplot previous
let white_density_nv = 1e9*vecmin(inoise_spectrum)
print white_density_nv
.endc
.end
