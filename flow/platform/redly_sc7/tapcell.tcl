# Tap cells every 14 um, so no diffusion is more than 15 um from a tie (LU.2/LU.3).
tapcell -distance 14 -tapcell_master "$::env(TAP_CELL_NAME)"
