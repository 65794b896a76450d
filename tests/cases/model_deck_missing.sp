dogtrot model test deck: an include that does not exist
.include spice/no_such_block.sp
.end
