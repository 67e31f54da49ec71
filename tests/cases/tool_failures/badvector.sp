* badvector.sp  Study deck whose figure reads a node that does not exist
V1 A 0 dc 1
R1 A 0 1k

.control
set num_threads=1
op
let current = v(nosuch) / 1k
echo "current_a = $&current"
.endc
.end
