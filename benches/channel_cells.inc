* ============================================================================
* channel_cells.inc   the channel's levels and leaf cells
* ============================================================================

.include spice/channel.spice
.include spice/core.spice
.include spice/match.spice
.include spice/fdda.spice
.include spice/divider.spice
.include spice/video_filter.spice
.include spice/nonoverlap.spice
.include spice/bias.spice
.include spice/trim_dac.spice
