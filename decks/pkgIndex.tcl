package ifneeded chargesheet::decks 0.1 [list source [file join $dir deck.tcl]]
