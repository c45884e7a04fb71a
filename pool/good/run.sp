* pool test
vx a 0 1
rx a 0 1k
.control
op
echo "x = 1"
.endc
.end
