library ("one") {
}
library ("two") {
}
