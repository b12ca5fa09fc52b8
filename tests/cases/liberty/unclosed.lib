library ("probe") {
  cell ("ms_probe_s2") {
    area : 1;
