switch trial
vb b 0 {vdd}
xd b hp lp vdd 0 drv
vdd vdd 0 {vdd}
.control
op
print v(hp) v(lp)
echo "x = 1"
.endc
.end
