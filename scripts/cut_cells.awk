# Cells named in list, cut out of a kit's cell Verilog with their timescale

BEGIN {
    count = split(list, names, " ")
    for (i = 1; i <= count; i++)
        wanted[names[i]] = 1
}

/^`timescale/ {
    block = ""
    keep = 0
}

{ block = block $0 "\n" }

/^module / {
    name = $2
    sub(/\(.*/, "", name)
    keep = (name in wanted)
    if (keep)
        found[name] = 1
}

/^`endcelldefine/ {
    if (keep)
        printf "%s", block
    block = ""
    keep = 0
}

END {
    for (name in wanted)
        if (!(name in found)) {
            print "error: cell " name " is not in the kit's Verilog" > "/dev/stderr"
            exit 1
        }
}
