source [file join [file dirname [file normalize [info script]]] bola.tcl]
exit [bola::batch]
