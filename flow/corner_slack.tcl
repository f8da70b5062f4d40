# Worst setup and hold slack of each corner, into the final metrics

# report_worst_slack takes no corner in this OpenROAD, so we ask the timer for
# each scene. An infinite slack means no path was timed and stops the flow.
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $corner $side]
    if {abs($slack) > 1e20} {
      error "no $check path is timed at the $corner corner"
    }
    utl::metric_float "timing__${check}__ws__corner:$corner" [sta::time_sta_ui $slack]
  }
}
