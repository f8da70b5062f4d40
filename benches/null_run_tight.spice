brochop null run with reltol ten times tighter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.options reltol=1e-5
.include null_body.spice
.end
