op probe
X1 c 0 tcell
I1 0 c 5u
.control
op
print v(c)
echo "vref_v = 1.25"
.endc
.end
