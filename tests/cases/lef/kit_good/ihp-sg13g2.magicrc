# Loads its tech file the way the kit's magicrc does
tech load [file dirname [file normalize [info script]]]/ihp-sg13g2.tech
units microns
