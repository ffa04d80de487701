# the project's own row for the doubled-load report's tests
[[spec]]
name = "lock_window"
figure = "pump.window_errors"
max = 0
