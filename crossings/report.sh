#!/bin/sh
# usage: crossings/report.sh CONFIG BUILD BENCH... > crossings.rst
# writes the record of crossings/run.sh from its run folders; exit 0 when every run met its rows, 1 when some
# missed or failed, 2 when a run cannot be read (nothing usable is written then)
set -eu

config=$1
build=$2
shift 2
test $# -gt 0 || { echo "error: no bench named" >&2; exit 2; }

exec awk -v config="$config" -v build="$build" -v benches="$*" '
function die(message) {
    print "error: " message > "/dev/stderr"
    exit 2
}

function trim(text) {
    sub(/^[ \t]+/, "", text)
    sub(/[ \t]+$/, "", text)
    return text
}

function unquote(text) {
    if (text ~ /^"/) {
        text = substr(text, 2)
        if (index(text, "\"") == 0)
            die("unclosed string in " text)
        return substr(text, 1, index(text, "\"") - 1)
    }
    sub(/#.*/, "", text)
    return trim(text)
}

function array_words(text) {
    gsub(/[\[\]"]/, "", text)
    gsub(/ *, */, ", ", text)
    return trim(text)
}

# toml: corners of the top file, rows and bench cells of every included file
function read_toml(path, top,    line, section, key, value, status, continued) {
    continued = ""
    while ((status = (getline line < path)) > 0) {
        line = trim(line)
        if (continued != "") {
            value = value " " line
            if (line ~ /\]/) {
                bench_cells[bench_name[bench_count]] = array_words(value)
                continued = ""
            }
            continue
        }
        if (line == "" || line ~ /^#/)
            continue
        if (line ~ /^\[\[[a-z]+\]\]$/) {
            section = substr(line, 3, length(line) - 4)
            if (section == "corner" && top)
                corner_count++
            else if (section == "spec")
                spec_count++
            else if (section == "bench")
                bench_count++
            continue
        }
        if (line ~ /^\[[a-z_]+\]$/) {
            section = line
            continue
        }
        if (line !~ /^[a-z_]+ *=/) {
            if (section == "corner" || section == "spec")
                die("cannot read the line \"" line "\" of " path)
            continue
        }
        key = line
        sub(/ *=.*/, "", key)
        value = line
        sub(/^[a-z_]+ *= */, "", value)
        if (section == "" && key == "include")
            read_toml(unquote(value), 0)
        else if (section == "corner" && top)
            corner[corner_count, key] = unquote(value)
        else if (section == "spec")
            spec[spec_count, key] = unquote(value)
        else if (section == "bench" && key == "name")
            bench_name[bench_count] = unquote(value)
        else if (section == "bench" && key == "cell") {
            if (value ~ /^\[/ && value !~ /\]/)
                continued = "cell"
            else
                bench_cells[bench_name[bench_count]] = array_words(value)
        }
    }
    if (status < 0)
        die("cannot read " path)
    close(path)
}

function limit_text(number,    text) {
    if (spec[number, "min"] != "" && spec[number, "max"] != "")
        text = spec[number, "min"] " to " spec[number, "max"]
    else if (spec[number, "min"] != "")
        text = "at least " spec[number, "min"]
    else if (spec[number, "max"] != "")
        text = "at most " spec[number, "max"]
    else
        return ""
    if (spec[number, "stretch"] == "true")
        text = text ", stretch"
    return text " (" spec[number, "name"] ")"
}

# the cells that a run took from their extracted layout, named by the comment that opens each in its cell netlist
function read_cells(b, c,    path, line, status, list) {
    path = run_folder[b, c] "/cells.spice"
    if ((status = (getline line < path)) < 0)
        die("run " b " at " c " has no cell netlist " path)
    list = ""
    while (status > 0) {
        if (line ~ /^\* [a-z0-9_]+, extracted by Magic$/) {
            sub(/^\* /, "", line)
            sub(/, extracted by Magic$/, "", line)
            list = list == "" ? line : list ", " line
        }
        status = getline line < path
    }
    close(path)
    layout_cells[b, c] = list
}

function read_header(b, c,    folder, path, line, status, found, process, res, cap, temp, vdd, want) {
    folder = build "/" b "-" c "/spec/" b "/" c
    path = folder "/header.spice"
    if ((status = (getline line < path)) < 0) {
        path = folder "/run.sp"
        status = getline line < path
    }
    if (status < 0)
        die("run " b " at " c " has neither header.spice nor run.sp in " folder)
    while (status > 0) {
        if (process == "" && match(line, /\/corners\/[a-z][a-z]\.spice$/))
            process = substr(line, RSTART + 9, 2)
        else if (res == "" && match(line, /\/rescap\/res_[a-z]+__cap_[a-z]+\.spice$/)) {
            res = substr(line, RSTART + 12, RLENGTH - 18)
            cap = res
            sub(/__cap_.*/, "", res)
            sub(/.*__cap_/, "", cap)
        } else if (temp == "" && line ~ /^\.temp /)
            temp = trim(substr(line, 7))
        else if (vdd == "" && line ~ /^\.param vdd=/)
            vdd = trim(substr(line, 12))
        status = getline line < path
    }
    close(path)
    if (process == "" || res == "" || temp == "" || vdd == "")
        die(path " does not set the process, the res and cap corner, the temperature and the supply")
    want = corner_index[c]
    if (process != corner[want, "process"] || res != corner[want, "res"] || cap != corner[want, "cap"] ||
        temp + 0 != corner[want, "temp"] + 0 || vdd + 0 != corner[want, "vdd"] + 0)
        die(path " is at " process ", " vdd " V, " temp " C, res " res ", cap " cap ", which is not the corner " c)
    run_folder[b, c] = folder
    run_process[b, c] = process
    run_vdd[b, c] = vdd
    run_temp[b, c] = temp
    run_passives[b, c] = res == cap ? res : "res " res ", cap " cap
}

function read_time(b, c,    path, line, status, last, fields) {
    path = build "/" b "-" c ".time"
    while ((status = (getline line < path)) > 0) {
        if (line ~ /^Command terminated by signal [0-9]+$/)
            run_signal[b, c] = substr(line, 29)
        else if (line ~ /^Command exited with non-zero status [0-9]+$/)
            continue
        else if (line ~ /^[0-9.]+ [0-9.]+ [0-9.]+ [0-9]+$/ && last == "")
            last = line
        else
            die("cannot read the line \"" line "\" of " path)
    }
    if (status < 0)
        die("cannot read " path)
    close(path)
    if (last == "")
        die(path " holds no time")
    split(last, fields, " ")
    run_wall[b, c] = fields[1]
    run_cpu[b, c] = fields[2] + fields[3]
    run_status[b, c] = fields[4]
}

function figure_value(text) {
    return text ~ /^-?[0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?$/ || text ~ /^-?(inf|nan)$/ || text == "none"
}

function read_summary(b, c, text,    count, words, i, name, value, parts, names, values) {
    count = split(text, words, ", ")
    for (i = 1; i <= count; i++) {
        if (words[i] !~ /^[A-Za-z_][A-Za-z0-9_]*=/) {
            run_fault[b, c] = text
            return
        }
        name = words[i]
        sub(/=.*/, "", name)
        value = substr(words[i], length(name) + 2)
        if (split(value, parts, /\.\./) == 2 && figure_value(parts[1]) && figure_value(parts[2])) {
            value = parts[1] " to " parts[2]
            ranges = 1
        } else if (!figure_value(value)) {
            run_fault[b, c] = text
            return
        }
        names[i] = name
        values[i] = value
    }
    for (i = 1; i <= count; i++) {
        if (!((b, names[i]) in figure_seen)) {
            figure_seen[b, names[i]] = 1
            figure_count[b]++
            figure_name[b, figure_count[b]] = names[i]
        }
        figure[b, c, names[i]] = values[i]
    }
}

function read_log(b, c,    path, line, status, prefix, summaries, ended, name, rest) {
    path = build "/" b "-" c ".log"
    prefix = b " " c ": "
    while ((status = (getline line < path)) > 0) {
        if (index(line, prefix) == 1) {
            summaries++
            read_summary(b, c, substr(line, length(prefix) + 1))
        } else if (line ~ /^row [a-z_0-9]+, [a-z ]+: /) {
            name = substr(line, 5)
            sub(/,.*/, "", name)
            rest = substr(line, length(name) + 7)
            row_count[b, c]++
            row_name[b, c, row_count[b, c]] = name
            row_status[b, c, row_count[b, c]] = substr(rest, 1, index(rest, ": ") - 1)
            row_text[b, c, row_count[b, c]] = substr(rest, index(rest, ": ") + 2)
        } else if (line ~ /^Not a sign-off\. Schematic of /)
            ended = 1
        else
            die("cannot read the line \"" line "\" of " path)
    }
    if (status < 0)
        die("cannot read " path)
    close(path)
    if (summaries != 1 || !ended)
        die(path " does not hold exactly one line of figures for " b " at " c " and the closing line of signoff sim on the schematic")
}

function judge(b, c,    i, missed, status) {
    if ((b, c) in run_signal)
        return "fault (signal " run_signal[b, c] ")"
    if ((b, c) in run_fault)
        return "fault"
    for (i = 1; i <= row_count[b, c]; i++) {
        status = row_status[b, c, i]
        if (status !~ /^met/ && status !~ /^measured/)
            missed = missed (missed == "" ? "" : ", ") row_name[b, c, i]
    }
    if (missed != "")
        return "missed " missed
    if (run_status[b, c] != 0)
        return "fail (exit " run_status[b, c] ")"
    return "pass"
}

# rst simple table from cell[row, column], row 0 the heading
function table(rows, columns,    r, k, width, line, rule, text) {
    for (k = 1; k <= columns; k++) {
        width[k] = 0
        for (r = 0; r <= rows; r++)
            if (length(cell[r, k]) > width[k])
                width[k] = length(cell[r, k])
    }
    rule = ""
    for (k = 1; k <= columns; k++) {
        text = sprintf("%" width[k] "s", "")
        gsub(/ /, "=", text)
        rule = rule (k > 1 ? " " : "") text
    }
    print rule
    for (r = 0; r <= rows; r++) {
        line = ""
        for (k = 1; k <= columns; k++)
            line = line (k > 1 ? " " : "") (k < columns ? sprintf("%-" width[k] "s", cell[r, k]) : cell[r, k])
        print line
        if (r == 0)
            print rule
    }
    print rule
    split("", cell)
}

function join_words(text,    count, words, i, out) {
    count = split(text, words, ", ")
    if (count < 2)
        return text
    for (i = 1; i < count; i++)
        out = out (i > 1 ? ", " : "") words[i]
    return out " and " words[count]
}

BEGIN {
    read_toml(config, 1)
    if (corner_count == 0)
        die(config " names no corner")
    for (i = 1; i <= corner_count; i++) {
        for (k = split("name process vdd temp res cap", keys, " "); k > 0; k--)
            if (corner[i, keys[k]] == "")
                die("corner " i " of " config " has no " keys[k])
        corner_index[corner[i, "name"]] = i
    }
    bench_total = split(benches, bench, " ")

    for (j = 1; j <= corner_count; j++)
        for (i = 1; i <= bench_total; i++) {
            b = bench[i]
            c = corner[j, "name"]
            read_header(b, c)
            read_time(b, c)
            read_log(b, c)
            read_cells(b, c)
            if (j > 1 && layout_cells[b, c] != layout_cells[b, corner[1, "name"]])
                die("the runs of " b " took different cells from their layout at " corner[1, "name"] " and " c)
            verdict[b, c] = judge(b, c)
            runs++
            passed += verdict[b, c] == "pass"
            cpu_total += run_cpu[b, c]
        }

    path = build "/revision"
    if ((getline revision < path) <= 0 || revision == "")
        die("cannot read " path)
    path = build "/wall"
    if ((getline line < path) <= 0 || split(line, wall, " ") != 3 || wall[2] < wall[1] || wall[3] < 1)
        die("cannot read " path)

    # the record
    print "Crossings"
    print "========="
    print ""
    print "Each bench below, the shortest of each block and any other that the make target names, ran once at each crossing"
    print "of process, supply, temperature and passives that the specification'"'"'s ranges allow beside the three sign-off"
    print "corners. The benches and cells are those of the sign-off configuration, which ``crossings/lentick.toml`` includes"
    print "and extends with these corners. Every run used the schematic with estimated wire loads, except for the cells"
    print "that its cell netlist took from their extracted layout, which each bench names below. The runs are from"
    print "revision " revision "."
    print ""
    print "This file is generated by ``make crossings``, in which ``crossings/run.sh`` runs the benches and"
    print "``crossings/report.sh`` writes the file from the run folders. It is not edited by hand."
    print ""
    printf "%d of %d runs met every row of their bench. The runs took %d s of wall time, %d at a time, and %.0f CPU\n",
        passed, runs, wall[2] - wall[1], wall[3], cpu_total
    print "seconds (user and system time of each ``signoff sim`` with its simulations)."
    print ""
    print "Runs"
    print "----"
    print ""
    print "Process, supply, temperature and passives are read back from each run'"'"'s header."
    print ""
    n = split("crossing|bench|process|vdd|temp|res and cap|run folder", words, "|")
    for (k = 1; k <= n; k++)
        cell[0, k] = words[k]
    r = 0
    for (j = 1; j <= corner_count; j++)
        for (i = 1; i <= bench_total; i++) {
            b = bench[i]
            c = corner[j, "name"]
            r++
            cell[r, 1] = c
            cell[r, 2] = b
            cell[r, 3] = run_process[b, c]
            cell[r, 4] = run_vdd[b, c] " V"
            cell[r, 5] = run_temp[b, c] " C"
            cell[r, 6] = run_passives[b, c]
            cell[r, 7] = run_folder[b, c]
        }
    table(r, 7)

    print ""
    print "Results"
    print "-------"
    for (i = 1; i <= bench_total; i++) {
        b = bench[i]
        print ""
        print b
        gsub(/./, "~", b)
        print b
        b = bench[i]
        print ""
        if (b in bench_cells)
            print "The " b " bench holds " join_words(bench_cells[b]) "."
        if (layout_cells[b, corner[1, "name"]] == "")
            print "Every cell of its runs is a schematic."
        else
            print "Its runs took " join_words(layout_cells[b, corner[1, "name"]]) " from their extracted layout."
        print "A limit is given where a row of the specification or of the project judges the figure."
        print ""
        cell[0, 1] = "figure"
        cell[0, 2] = "limit"
        for (j = 1; j <= corner_count; j++)
            cell[0, j + 2] = corner[j, "name"]
        r = 0
        for (f = 1; f <= figure_count[b]; f++) {
            name = figure_name[b, f]
            r++
            cell[r, 1] = "``" name "``"
            cell[r, 2] = ""
            for (s = 1; s <= spec_count; s++)
                if (spec[s, "figure"] == b "." name && limit_text(s) != "")
                    cell[r, 2] = cell[r, 2] (cell[r, 2] == "" ? "" : "; ") limit_text(s)
            if (cell[r, 2] == "")
                cell[r, 2] = "none"
            for (j = 1; j <= corner_count; j++) {
                c = corner[j, "name"]
                cell[r, j + 2] = ((b, c, name) in figure) ? figure[b, c, name] : (((b, c) in run_fault) ? "failed" : "not printed")
            }
        }
        split("verdict|CPU s of the run|wall s of the run", words, "|")
        for (k = 1; k <= 3; k++) {
            r++
            cell[r, 1] = words[k]
            cell[r, 2] = ""
            for (j = 1; j <= corner_count; j++) {
                c = corner[j, "name"]
                cell[r, j + 2] = k == 1 ? verdict[b, c] : sprintf("%.1f", k == 2 ? run_cpu[b, c] : run_wall[b, c])
            }
        }
        table(r, corner_count + 2)

        # failures in words
        said = 0
        for (j = 1; j <= corner_count; j++) {
            c = corner[j, "name"]
            if (verdict[b, c] == "pass")
                continue
            print ""
            if ((b, c) in run_signal)
                print "At " c " the run was ended by signal " run_signal[b, c] "."
            else if ((b, c) in run_fault)
                print "At " c " the run failed, and signoff sim reported ``" run_fault[b, c] "``."
            for (k = 1; k <= row_count[b, c]; k++) {
                status = row_status[b, c, k]
                text = row_text[b, c, k]
                sub(" at " c "$", "", text)
                if (status ~ /^missed/)
                    print "At " c " the row " row_name[b, c, k] " is missed with " text "."
                else if (status !~ /^met/ && status !~ /^measured/ && (((b, c) in run_fault) || ((b, c) in run_signal)))
                    print "The row " row_name[b, c, k] " was therefore " status "."
                else if (status !~ /^met/ && status !~ /^measured/)
                    print "At " c " the row " row_name[b, c, k] " was " status " (``" text "``)."
            }
            if (verdict[b, c] ~ /^fail \(exit/)
                print "At " c " signoff sim ended with status " run_status[b, c] " although every row was met."
            said = 1
        }
        if (!said) {
            print ""
            print "Every run of the " b " bench met its rows."
        }
    }
    if (ranges) {
        print ""
        print "A figure that a bench prints more than once in a run, such as a measurement of every search trial, is given"
        print "as its lowest to its highest value."
    }
    exit passed == runs ? 0 : 1
}'
