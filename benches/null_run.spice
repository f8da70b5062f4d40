brochop null run at the configured reltol
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include null_body.spice
.end
