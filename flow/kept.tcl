# Connections of a kept net, as a sorted list of instance/pin and port names
proc kept_connections {net} {
  set names {}
  foreach term [$net getITerms] {
    lappend names "[[$term getInst] getName]/[[$term getMTerm] getName]"
  }
  foreach term [$net getBTerms] {
    lappend names "port:[$term getName]"
  }
  return [lsort $names]
}

proc kept_name {name} {
  return [string map {[ \\[ ] \\]} $name]
}
