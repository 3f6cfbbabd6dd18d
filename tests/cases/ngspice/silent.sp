Divider that runs and prints no figure
V1 IN 0 dc 1
R1 IN OUT 3k
R2 OUT 0 1k
.control
op
.endc
.end
