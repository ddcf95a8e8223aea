* leaf blocks and levels of the whole monitor
.include $ROOT/analog/sentry_bias.sp
.include $ROOT/analog/sentry_bgr_core.sp
.include $ROOT/analog/sentry_bgr_amp.sp
.include $ROOT/analog/sentry_bandgap.sp
.include $ROOT/analog/sentry_ref_divider.sp
.include $ROOT/analog/sentry_rail_divider.sp
.include $ROOT/analog/sentry_comparator.sp
.include $ROOT/analog/sentry_ready.sp
.include $ROOT/analog/sentry_level_shifter.sp
.include $ROOT/analog/sentry_monitor.sp
