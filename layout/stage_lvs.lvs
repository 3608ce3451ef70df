threads(1)

# SCHEMATIC FOR THE KIT'S READER
# The kit's reader takes its devices as elements (M, R, C, D), not as subcircuit calls.
letters = {'sg13_hv_nmos' => 'M', 'sg13_hv_pmos' => 'M', 'rppd' => 'R', 'cap_cmim' => 'C', 'isolbox' => 'D'}
lines = File.readlines($source_netlist).map do |line|
  line = line.sub(/;.*/, '').rstrip
  words = line.split
  model = words.reject { |word| word.include?('=') }.last
  if line =~ /\Ax/i && letters.key?(model)
    "#{letters[model]}#{line}"
  else
    line
  end
end
$schematic = File.join(File.dirname($report), 'schematic.spice')
File.write($schematic, (["* #{$topcell}"] + lines).join("\n") + "\n")

# ISOLBOX TIE
# The kit's deck leaves the isolbox's I terminal (its nBuLay) on a net of its own: Recog.diode
# over the ring keeps the ring's n+ from being a tap, so a tub fed through its ring could never
# match. At the deck's first connect, the ring's n+ is added as a tie between tub and Cont.
scope = binding
kit_connect = method(:connect)
rings = nil
define_singleton_method(:connect) do |a, b|
  kit_connect.call(a, b)
  recog = scope.local_variable_get(:isolbox_recog)
  if rings.nil? && recog
    tie = scope.local_variable_get(:nact_nwell).and(scope.local_variable_get(:recog_diode)).interacting(recog)
    kit_connect.call(scope.local_variable_get(:isolbox_i), tie)
    kit_connect.call(tie, scope.local_variable_get(:cont_drw))
    rings = tie.count
    puts "isolbox rings tied to their tubs: #{rings}"
  end
end

# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs

raise 'the isolbox tie was never made' if rings.nil?

# MISMATCHES
xref = lvs_data.xref
xref.each_circuit_pair do |pair|
  next if pair.status == RBA::NetlistCrossReference::Match
  name = ->(item) { item ? item.expanded_name : '-' }
  xref.each_pin_pair(pair) { |p| puts "pin #{name.(p.first)} | #{name.(p.second)}" if p.status != RBA::NetlistCrossReference::Match }
  xref.each_net_pair(pair) { |p| puts "net #{name.(p.first)} | #{name.(p.second)}" if p.status != RBA::NetlistCrossReference::Match }
  xref.each_device_pair(pair) { |p| puts "device #{name.(p.first)} | #{name.(p.second)}" if p.status != RBA::NetlistCrossReference::Match }
end
