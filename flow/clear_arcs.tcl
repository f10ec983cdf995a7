set ::sta_preset_clear_arcs_enabled 1
