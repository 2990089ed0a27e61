# ------------------------------------------------------------------------------
# kh_core_png.tcl  Magic picture of the drawn core
# ------------------------------------------------------------------------------

# The pnm plot takes its colours from the display styles, which Magic loads
# only with a display, so this runs under Xvfb with -d XR.
gds read build/layout/kh_core.gds
load kh_core
select top cell
expand
plot parameter pnmbackground 255
plot pnm build/layout/kh_core.pnm
quit -noprompt
