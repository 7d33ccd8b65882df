* irlpi linear playback: $title
.option noinit $options
* the elements to ground return to rest, which sits at the starting rail, so the network starts at rest
vrest rest 0 $rail
$source
$network
.ic $initial
