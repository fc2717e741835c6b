* noise: input-referred noise of the front end, an estimate from .noise
.include frontend.inc
.include code32.inc

* differential input
vdif vdif_src 0 0 ac 1

.control
set num_threads=1
option sparse

* The StrongARM sits in reset, so only the front end is counted. Output noise is
* integrated from 1 kHz to 10 GHz, past the preamp roll-off, and divided by the
* low-frequency gain, which gives an estimate and not a periodic noise analysis.
noise v(outp, outn) vdif dec 20 1k 10g
setplot noise1
let gain_lf = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let out_rms = onoise_total
let in_rms = out_rms / noise1.gain_lf
let input_uv = in_rms * 1e6
let gain = noise1.gain_lf
if input_uv gt 0 and gain gt 1
  echo "input_uv = $&input_uv"
  echo "noise_gain = $&gain"
else
  echo "noise: no valid noise result, no figures"
end
.endc
.end
