.subckt sentry_bandgap vdda vss pd vbp vbn bias_off vdda_low vbg bgok
xamp vdda vss pd vbp vbn bias_off vdda_low vy vx vbg bgok sentry_bgr_amp
xcore vbg vx vy vss sentry_bgr_core
Cwire_vbg vbg vss 0.5p
.ends sentry_bandgap
