Divider that prints a figure of NaN
V1 IN 0 dc 1
R1 IN OUT 3k
R2 OUT 0 1k
.control
op
echo out_v = nan
.endc
.end
