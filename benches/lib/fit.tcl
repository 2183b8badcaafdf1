# Least-squares slope of y against x, shared by the bench fits
namespace eval fit {}

proc fit::slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    expr {$sxy / $sxx}
}
