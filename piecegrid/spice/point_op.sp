* point {{id}}: DC operating point of one input vector
{{alters}}
op
{{lets}}
echo "PT {{id}} {{echoes}}"
