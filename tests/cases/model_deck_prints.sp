dogtrot model test deck: a run that prints its figures
R1 a 0 1k
V1 a 0 1
.control
op
let i_ma = -i(v1)*1000
echo "i_ma = $&i_ma"
.endc
.end
