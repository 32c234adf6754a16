library (seqcap_judge) {
}
