# A plot of a missing file only warns and draws an empty frame, so the
# caller stops here unless ARG1 has ARG2 rows with a number in column ARG3.
undefine STATS_*
stats ARG1 using 1:int(ARG3) nooutput
if (!exists("STATS_records") || STATS_records < int(ARG2)) {
    exit error sprintf("%s: fewer than %s rows with %s columns", ARG1, ARG2, ARG3)
}
