# Datasheet case

<!-- values begin -->
<!-- values end -->

<!-- curves begin -->
old
<!-- curves end -->

<!-- iq_temp begin -->
<!-- iq_temp end -->
