# CPU minutes of each bench at each corner, from the ngspice.cpu files that
# tools/cpu/ngspice leaves; input lines are "PATH<TAB>USER SYSTEM"

function seconds(field,    parts) {
    split(field, parts, /[ms]/)
    return parts[1] * 60 + parts[2]
}

BEGIN { FS = "\t" }

{
    n = split($1, part, "/")
    for (i = 1; i < n; i++) if (part[i] == "spec") break
    if (i >= n - 1) { print "cpu table: no bench folder in " $1 > "/dev/stderr"; bad = 1; next }
    # a configuration's own benches are named after it, unless it is the whole macro's
    bench = part[i + 1]
    if (i > 1 && part[i - 1] != "aucuba" && part[i - 1] != bench) bench = part[i - 1] "/" bench
    split(part[i + 2], run, "_")
    corner = run[1]
    split($2, time, " ")
    if (time[1] !~ /^[0-9]+m[0-9.]+s$/ || time[2] !~ /^[0-9]+m[0-9.]+s$/) {
        print "cpu table: unparsed line in " $1 > "/dev/stderr"; bad = 1; next
    }
    minutes[bench, corner] += (seconds(time[1]) + seconds(time[2])) / 60
    benches[bench] = 1
    corners[corner] = 1
}

END {
    if (NR == 0) { print "cpu table: no ngspice.cpu records" > "/dev/stderr"; exit 1 }
    order = "tt slow fast"
    count = split(order, names, " ")
    header = sprintf("%-16s", "bench")
    for (c = 1; c <= count; c++) header = header sprintf(" %9s", names[c])
    print header sprintf(" %9s", "total")
    fflush()
    for (bench in benches) {
        line = sprintf("%-16s", bench)
        total = 0
        for (c = 1; c <= count; c++) {
            if ((bench, names[c]) in minutes) {
                total += minutes[bench, names[c]]
                line = line sprintf(" %9.2f", minutes[bench, names[c]])
            } else line = line sprintf(" %9s", "-")
        }
        print line sprintf(" %9.2f", total) | "sort"
    }
    close("sort")
    for (corner in corners) if (index(" " order " ", " " corner " ") == 0) {
        print "cpu table: corner " corner " is not tt, slow or fast" > "/dev/stderr"; bad = 1
    }
    exit bad
}
