dogtrot model test deck: includes resolved by model/decks.py
.include spice/unit.sp
.include spice/cmp.sp
.include benches/ic.sp
.param a = 1
.control
echo "x = 1"
.endc
.end
