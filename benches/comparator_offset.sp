* comparator_offset: comparator input offset by bisection over single decisions

.control
set halvings = 14
.endc
.include $ROOT/benches/comparator_offset.inc

.control
let offset_mv = 1000 * (low + high) / 2
if bracketed eq 0
  let offset_mv = 1e9
end
print offset_mv
.endc
.end
