* nofigure.sp  Study deck that runs and prints no figure
V1 A 0 dc 1
R1 A 0 1k

.control
set num_threads=1
op
.endc
.end
