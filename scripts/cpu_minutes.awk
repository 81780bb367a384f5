# CPU minutes from the output of bash's `times`: user and system time of the shell and of its
# children, one "XmY.YYYs XmY.YYYs" pair a line. Prints the sum as NAME = minutes (NAME from -v name=).
function seconds(t,    part) { split(t, part, "m"); sub("s", "", part[2]); return part[1] * 60 + part[2] }
NF != 2 || $1 !~ /^[0-9]+m[0-9.]+s$/ || $2 !~ /^[0-9]+m[0-9.]+s$/ { print "cpu_minutes.awk: unparsed line: " $0 > "/dev/stderr"; bad = 1; exit 1 }
{ total += seconds($1) + seconds($2); lines++ }
END {
    if (bad) exit 1
    if (lines != 2) { print "cpu_minutes.awk: expected the two lines of times, read " lines > "/dev/stderr"; exit 1 }
    printf "%s = %.1f\n", (name == "" ? "cpu_minutes" : name), total / 60
    if (budget != "" && total > budget * 60) print "ci: the run took more than its budget of " budget " CPU minutes"
}
