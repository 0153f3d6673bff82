library ("garbage") {
  cell ("a") {
    area : ;
