.include "$ROOT/cells/azune_core.spice"
.include "$ROOT/cells/azune.spice"

.include "$ROOT/benches/inputs.inc"
.include "$ROOT/benches/macro.inc"
