# Datasheet case

<!-- values begin -->
<!-- values end -->

<!-- ports begin -->
<!-- ports end -->

<!-- curves begin -->
old
<!-- curves end -->

<!-- iq_temp begin -->
<!-- iq_temp end -->
