# ============================================================================
# plot_no_array.toml   Configuration without the drawn array
# ============================================================================
[[cell]]
name      = "welstep_ref"
schematic = ["build/xschem/welstep_ref.spice"]
