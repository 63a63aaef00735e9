# kit setup
# pin env(PDK) before sourcing: the kit rc takes its process from it, and on
# a machine with several kits it can name another one
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# lvs netlist with a real top .subckt
set lvs_netlist 1

# cell libraries
set project_dir [file dirname [file normalize [info script]]]
foreach cell_dir [lsort [glob -nocomplain -type d [file join $project_dir cells *]]] {
  append XSCHEM_LIBRARY_PATH :$cell_dir
}

# device sizes
set sizes_file [file join $project_dir cells preamp sizes.toml]

proc read_size {file table key} {
  if {[catch {open $file r} channel]} {
    error "cannot read \[$table\] $key: $file: $channel"
  }
  set lines [split [read $channel] \n]
  close $channel

  set current {}
  set number 0
  foreach line $lines {
    incr number
    set text [string trim [regsub {#.*$} $line {}]]
    if {$text eq {}} continue
    if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $text -> name]} {
      set current $name
    } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(\S+)$} $text -> name value] &&
              [string is double -strict $value]} {
      if {$current eq $table && $name eq $key} {
        return $value
      }
    } else {
      error "cannot read \[$table\] $key: $file:$number is not a header or a number: [string trim $line]"
    }
  }
  error "cannot read \[$table\] $key: $file has no such key"
}

# exit with status 1 in batch mode: tcleval() in the device attributes
# swallows errors and would write ? into the netlist. with a window open,
# only report, so unsaved edits survive.
proc size_of {table key} {
  global sizes_file has_x
  if {[catch {read_size $sizes_file $table $key} value]} {
    puts stderr "sizes: $value"
    if {![info exists has_x]} {
      exit 1
    }
    error $value
  }
  return $value
}
