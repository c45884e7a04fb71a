* pool test
vx a 0 1
rx a 0 1k
.control
op
print v(nosuchnode)
.endc
.end
