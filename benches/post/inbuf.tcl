# Phase margins of the input buffer at its three input levels
source [file join [file dirname [info script]] buffer.tcl]

buffer_margins inbuf $::env(SIGNOFF_DIR)
