dogtrot model test deck: a run that fails
R1 a 0 1k
V1 a 0 1
.control
op
echo "x = 1"
quit 1
.endc
.end
