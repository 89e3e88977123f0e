# Datasheet cases

`run` is a minimal sign-off run folder (report.json, spec/values.csv and
spec/table.md) for `doc/record_signoff.py`. The CSV files are records that the
readers must reject: a values file with a wrong header, a values file with a
value that is not a number, a tuning record with a column missing and a THD
record with a THD that is not a number.
