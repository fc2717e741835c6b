* preamp_op: small-signal parameters of the preamp devices, schematic only
.include frontend.inc
.include code32.inc

vdif vdif_src 0 0

.control
set num_threads=1
op

* uS at the operating point
let gm_pair = @m.xpre.xminp.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let gds_pair = @m.xpre.xminp.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e6
let gm_diode = @m.xpre.xmdion.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gds_diode = @m.xpre.xmdion.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
let gm_cross = @m.xpre.xmccn.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gds_cross = @m.xpre.xmccn.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
let itail = @m.xpre.xmtail.msky130_fd_pr__nfet_01v8[id] * 1e6

* gain and loop gain of the load from the equations of the regenerative load
let go = gds_pair + gds_diode + gds_cross
let gain_eq = 20 * log10(gm_pair / (gm_diode - gm_cross + go))
let regen_eq = gm_cross / (gm_diode + go)

echo "tail_ua = $&itail"
echo "gm_pair_us = $&gm_pair"
echo "gds_pair_us = $&gds_pair"
echo "gm_diode_us = $&gm_diode"
echo "gds_diode_us = $&gds_diode"
echo "gm_cross_us = $&gm_cross"
echo "gds_cross_us = $&gds_cross"
echo "gain_eq_db = $&gain_eq"
echo "regen_eq = $&regen_eq"
.endc
.end
