* ============================================================================
*  lasquad_rx.spice        receive channel, phase shifter then gain stage
* ============================================================================

.subckt lasquad_rx rfin rfout b3 b2 b1 b0 en vdd vss

xshift  rfin  mid    b3  b2  b1  b0  vdd  vss  lasquad
xamp    mid   rfout  en  vdd  vss  lasquad_amp

.ends lasquad_rx
