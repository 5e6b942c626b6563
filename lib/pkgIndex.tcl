package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded spicerun 1.0 [list source [file join $dir spicerun.tcl]]
package ifneeded trim 1.0 [list source [file join $dir trim.tcl]]
package ifneeded plotdata 1.0 [list source [file join $dir plotdata.tcl]]
