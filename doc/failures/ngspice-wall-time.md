# Wall time through `shell` printed nothing

A deck that timed itself with `shell date +%s.%N > wall_start.txt` and `shell echo "wall_s = $(...)"` wrote an empty file and printed "(echo: no such variable" instead of a figure. ngspice expands `$(...)` as its own variables, takes `>` as its own output redirection, and `date +%s.%N` in a backquote returned whole seconds. The time is now read through a backquote from /proc/uptime, which needs none of these characters:

```
let wall_start = `cut -d' ' -f1 /proc/uptime`
...
let wall_s = `cut -d' ' -f1 /proc/uptime` - wall_start
echo "wall_s = $&wall_s"
```

The resolution is 10 ms. Shell output also lands on the same line as the transient's progress text, so a figure must be printed with `echo` or `print`, never from `shell`.
