* bias probe with a field that no corner fills
* ---------------------------------------------------------------------------
* unknown_field.sp   Operating point probe naming an unknown field
* ---------------------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMP@
.include @NETLIST@
.param load=@LOAD@
.end
