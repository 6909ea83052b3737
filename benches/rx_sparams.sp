Lasquad channel 16-word S-parameter sweep
* ============================================================================
*  rx_sparams.sp           S-parameters of the channel in all 16 words
* ============================================================================

.include spice/bit22.spice
.include spice/bit45.spice
.include spice/bit90.spice
.include spice/bit180.spice
.include spice/lasquad.spice
.include spice/lasquad_amp.spice
.include spice/lasquad_rx.spice

.csparam Rbase=50
.param w3=0 w2=0 w1=0 w0=0

* RF ports
vport1  rfin   0  dc 0  ac 1  portnum 1  z0 50
vport2  rfout  0  dc 0  ac 1  portnum 2  z0 50

* word pins and en through 50 ohm
vw3  s3  0  {w3*vdd}
vw2  s2  0  {w2*vdd}
vw1  s1  0  {w1*vdd}
vw0  s0  0  {w0*vdd}
rw3  s3  b3  50
rw2  s2  b2  50
rw1  s1  b1  50
rw0  s0  b0  50
ven  sen  0  {vdd}
ren  sen  en  50

vdd  vdd  0  {vdd}

xdut  rfin rfout b3 b2 b1 b0 en vdd 0 lasquad_rx

.control
foreach k3 0 1
  foreach k2 0 1
    foreach k1 0 1
      foreach k0 0 1
        alterparam w3=$k3
        alterparam w2=$k2
        alterparam w1=$k1
        alterparam w0=$k0
        reset
        sp lin 21 11.7e9 12.7e9
        wrs2p state_{$k3}{$k2}{$k1}{$k0}.s2p
      end
    end
  end
end
.endc

.end
