# Magic device generators for the cells that layout/sloop_core.py lists in build/layout/devices.txt.
# Each line: cell name, generator, then key and value pairs.
set folder $env(DEVICE_FOLDER)
set list [open $folder/devices.txt]
while {[gets $list line] >= 0} {
    set name [lindex $line 0]
    set generator [lindex $line 1]
    load $name -silent
    box values 0 0 0 0
    set parameters [sky130::${generator}_defaults]
    foreach {key value} [lrange $line 2 end] { dict set parameters $key $value }
    sky130::${generator}_draw $parameters
    save $folder/$name
    gds write $folder/$name.gds
}
close $list
quit -noprompt
