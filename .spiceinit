set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
