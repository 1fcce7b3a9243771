* ============================================================================
* core_cells.inc   cells of the core fixture
* ============================================================================

.include spice/core.spice
.include spice/match.spice
.include spice/bias.spice
