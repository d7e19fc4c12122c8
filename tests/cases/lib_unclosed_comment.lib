/* cut short
library ("x") {
}
