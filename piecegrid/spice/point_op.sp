* point {{id}}: DC operating point of one input vector
{{alters}}
reset
op
{{lets}}
echo "PT {{id}} {{echoes}}"
