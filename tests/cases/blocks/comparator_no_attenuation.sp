* comparator offset without its attenuation

.include $ROOT/spice/comparator.spice

.control
let top_offset = 1
let vcm_level = 0
let offset_mv = (top_offset - vcm_level) * 1e3
print offset_mv
.endc

.end
